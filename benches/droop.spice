* LANCA droop of the held setpoint against WE, keeper on, no clock

* ngspice puts gmin across every junction, and 1 pS alone would read as tens of mV/s on 50 pF.
.options gmin=1e-16 abstol=1e-16

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven ena 0 {vdd}
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ibn1 ibn2 ibn3 ibn4 ibp1 ibp2 ibp3 ibp4 lanca_bias
xdp4 ibp4 ibp4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SETPOINT AND REFERENCE CURRENT
vv1 v1s 0 0.65
rv1 v1s v1 1k
vv2 v2s 0 0.85
rv2 v2s v2 1k
iiref 0 iref 0.5u
riref iref 0 100meg

* CONTROLS
* The control amplifier leaves step bias for hold bias at 50 us, V2 is sampled at 100 us and the
* bypass opens at 200 us, as in the convert state. The trim code is 32.
* Hold bias must not be on at the operating point. It opens MSG and MSC of the amplifier, so the
* tail and cascode gates would start from whatever the solver left on them. At slow, cold corners
* the transient fallback left the tail gate near 0 V, and the gate capacitance of the cut-off input
* pair then carried the rising tail onto vhold at up to 80 mV/s.
vlo lo 0 0
vhi hi 0 {vdd}
vastep stepa 0 pwl 0 {vdd} 50u {vdd} 50.005u 0
vahold holda 0 pwl 0 0 50u 0 50.005u {vdd}
vtrack tracka 0 pwl 0 {vdd} 100u {vdd} 100.005u 0
vbyp bypa 0 pwl 0 {vdd} 200u {vdd} 200.005u 0
xbsel hi 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbtrack tracka 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbbyp bypa 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2
xbkeep hi 0 0 vdd vdd keep sky130_fd_sc_hd__buf_2
xbastep stepa 0 0 vdd vdd amp_step sky130_fd_sc_hd__buf_2
xbahold holda 0 0 vdd vdd amp_hold sky130_fd_sc_hd__buf_2
xbcstep lo 0 0 vdd vdd conv_step sky130_fd_sc_hd__buf_2
xbrng lo 0 0 vdd vdd rng sky130_fd_sc_hd__buf_2
xbinten lo 0 0 vdd vdd inten sky130_fd_sc_hd__buf_2
xbrst hi 0 0 vdd vdd rst_int sky130_fd_sc_hd__buf_2
xbrefp lo 0 0 vdd vdd ref_pos sky130_fd_sc_hd__buf_2
xbrefn lo 0 0 vdd vdd ref_neg sky130_fd_sc_hd__buf_2
xbadc hi 0 0 vdd vdd adc_en sky130_fd_sc_hd__buf_2
xbt5 hi 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt4 lo 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 lo 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 lo 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 lo 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 lo 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2

* CELL SIDE
xamp vdd 0 vhold re re amp_step amp_hold ibn1 lanca_ctrlamp
xhold vdd 0 v1 v2 sel track byp vhold keepnode we wdump lanca_holdpath
xkeep vdd 0 vhold keepnode keep ibp1 lanca_keeper

* WORKING-ELECTRODE SIDE AND CONVERTER
xconv vdd 0 we wdump mout conv_step en rng ibn2 lanca_conveyor
xtrim vdd 0 we t5 t4 t3 t2 t1 t0 adc_en iref lanca_trim
xmir vdd 0 mout mirout rng adc_en ibn3 lanca_mirror
xvcm vdd 0 adc_en vcm dump ibp2 lanca_vcm
xadc vdd 0 mirout dump vcm iref ref_pos ref_neg rst_int inten adc_en ibn4 ibp3 comp lanca_adc
xbcomp comp 0 0 vdd vdd comp_out sky130_fd_sc_hd__buf_2

* ELECTRODE
rs re x 100
cdl x we 100n
cpadre re 0 5p
cpadwe we 0 2p

* WIRE LOADS (ESTIMATES)
cwire_re re 0 50f
cwire_we we 0 50f
cwire_wdump wdump 0 80f
cwire_mout mout 0 30f
cwire_mirout mirout 0 40f
cwire_vcm vcm 0 40f
cwire_dump dump 0 40f
cwire_iref iref 0 40f

.include spice/lanca_adc.spice

.tran 10u 51.2m 0 20u

.control
run
* Chold returns to WE, so the held setpoint is the voltage across it
let held = v(vhold) - v(we)
wrdata droop.txt held
.endc

.end
