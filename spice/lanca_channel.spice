* LANCA channel: every analog block, the control buffers and the clock and comparator pads
.subckt lanca_channel vdd vss re we v1 v2 iref clkpad clk comp_out
+ c_sel c_track c_byp c_keep c_amp_step c_amp_hold c_conv_step c_rng c_inten c_rst_int
+ c_ref_pos c_ref_neg c_adc_en c_bias_en c_t5 c_t4 c_t3 c_t2 c_t1 c_t0

* CONTROL BUFFERS
* Non-inverting kit buffers, so every control keeps the controller's polarity.
xbsel   c_sel       vss vss vdd vdd sel       sky130_fd_sc_hd__buf_2
xbtrack c_track     vss vss vdd vdd track     sky130_fd_sc_hd__buf_2
xbbyp   c_byp       vss vss vdd vdd byp       sky130_fd_sc_hd__buf_2
xbkeep  c_keep      vss vss vdd vdd keep      sky130_fd_sc_hd__buf_2
xbastep c_amp_step  vss vss vdd vdd amp_step  sky130_fd_sc_hd__buf_2
xbahold c_amp_hold  vss vss vdd vdd amp_hold  sky130_fd_sc_hd__buf_2
xbcstep c_conv_step vss vss vdd vdd conv_step sky130_fd_sc_hd__buf_2
xbrng   c_rng       vss vss vdd vdd rng       sky130_fd_sc_hd__buf_2
xbinten c_inten     vss vss vdd vdd inten     sky130_fd_sc_hd__buf_2
xbrst   c_rst_int   vss vss vdd vdd rst_int   sky130_fd_sc_hd__buf_2
xbrefp  c_ref_pos   vss vss vdd vdd ref_pos   sky130_fd_sc_hd__buf_2
xbrefn  c_ref_neg   vss vss vdd vdd ref_neg   sky130_fd_sc_hd__buf_2
xbadc   c_adc_en    vss vss vdd vdd adc_en    sky130_fd_sc_hd__buf_2
xbbias  c_bias_en   vss vss vdd vdd bias_en   sky130_fd_sc_hd__buf_2
xbt5    c_t5        vss vss vdd vdd t5        sky130_fd_sc_hd__buf_2
xbt4    c_t4        vss vss vdd vdd t4        sky130_fd_sc_hd__buf_2
xbt3    c_t3        vss vss vdd vdd t3        sky130_fd_sc_hd__buf_2
xbt2    c_t2        vss vss vdd vdd t2        sky130_fd_sc_hd__buf_2
xbt1    c_t1        vss vss vdd vdd t1        sky130_fd_sc_hd__buf_2
xbt0    c_t0        vss vss vdd vdd t0        sky130_fd_sc_hd__buf_2

* CLOCK AND COMPARATOR PADS
xbclk   clkpad      vss vss vdd vdd clk       sky130_fd_sc_hd__buf_2
xbcomp  comp        vss vss vdd vdd comp_out  sky130_fd_sc_hd__buf_2

* BIAS
xbias vdd vss bias_en ibn_amp ibn_conv ibn_mir ibn_int ibp_keep ibp_vcm ibp_cmp ibp_spare lanca_bias

* CELL SIDE
xamp  vdd vss vhold re re amp_step amp_hold ibn_amp lanca_ctrlamp
xhold vdd vss v1 v2 sel track byp vhold keepnode we wdump lanca_holdpath
xkeep vdd vss vhold keepnode keep ibp_keep lanca_keeper

* WORKING-ELECTRODE SIDE
xconv vdd vss we wdump mout conv_step bias_en rng ibn_conv lanca_conveyor
xtrim vdd vss we t5 t4 t3 t2 t1 t0 adc_en iref lanca_trim
xmir  vdd vss mout mirout rng adc_en ibn_mir lanca_mirror
xvcm  vdd vss adc_en vcm dump ibp_vcm lanca_vcm

* CONVERTER
xadc vdd vss mirout dump vcm iref ref_pos ref_neg rst_int inten adc_en ibn_int ibp_cmp comp lanca_adc

* WIRE LOADS (ESTIMATES)
cwire_re     re     vss 50f
cwire_we     we     vss 50f
cwire_wdump  wdump  vss 80f
cwire_mout   mout   vss 30f
cwire_mirout mirout vss 40f
cwire_vcm    vcm    vss 40f
cwire_dump   dump   vss 40f
cwire_iref   iref   vss 40f
.ends lanca_channel
