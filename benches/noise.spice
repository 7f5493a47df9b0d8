LANCA input noise in hold on the 0.5 uA range, .noise estimate of a clocked circuit
.include spice/lanca_adc.spice

* ngspice has no periodic noise analysis, so this is an estimate from .noise of the hold state of a
* clocked circuit, and the figure is labelled as one. The kT/C of the held sample is left to the model.
* KLU breaks .noise, so the sparse solver is forced.
.options sparse

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd 0 bias_en ibn_amp ibn_conv ibn_mir ibn_int ibp_keep ibp_vcm ibp_cmp ibp_spare lanca_bias

* CONTROLS
* Convert with the hold path holding: V1 held, keeper on, bypass open, hold bias, trim code 32,
* 0.5 uA range, mirror steered into the integrator.
vlo lo 0 0
vhi hi 0 {vdd}
xbsel   lo 0 0 vdd vdd sel       sky130_fd_sc_hd__buf_2
xbtrack lo 0 0 vdd vdd track     sky130_fd_sc_hd__buf_2
xbbyp   lo 0 0 vdd vdd byp       sky130_fd_sc_hd__buf_2
xbkeep  hi 0 0 vdd vdd keep      sky130_fd_sc_hd__buf_2
xbastep lo 0 0 vdd vdd amp_step  sky130_fd_sc_hd__buf_2
xbahold hi 0 0 vdd vdd amp_hold  sky130_fd_sc_hd__buf_2
xbcstep lo 0 0 vdd vdd conv_step sky130_fd_sc_hd__buf_2
xbrng   lo 0 0 vdd vdd rng       sky130_fd_sc_hd__buf_2
xbinten hi 0 0 vdd vdd inten     sky130_fd_sc_hd__buf_2
xbrst   hi 0 0 vdd vdd rst_int   sky130_fd_sc_hd__buf_2
xbrefp  lo 0 0 vdd vdd ref_pos   sky130_fd_sc_hd__buf_2
xbrefn  lo 0 0 vdd vdd ref_neg   sky130_fd_sc_hd__buf_2
xbadc   hi 0 0 vdd vdd adc_en    sky130_fd_sc_hd__buf_2
xbbias  hi 0 0 vdd vdd bias_en   sky130_fd_sc_hd__buf_2
xbt5    hi 0 0 vdd vdd t5        sky130_fd_sc_hd__buf_2
xbt4    lo 0 0 vdd vdd t4        sky130_fd_sc_hd__buf_2
xbt3    lo 0 0 vdd vdd t3        sky130_fd_sc_hd__buf_2
xbt2    lo 0 0 vdd vdd t2        sky130_fd_sc_hd__buf_2
xbt1    lo 0 0 vdd vdd t1        sky130_fd_sc_hd__buf_2
xbt0    lo 0 0 vdd vdd t0        sky130_fd_sc_hd__buf_2

* SETPOINTS AND REFERENCE CURRENT
vv1 v1src 0 0.65
rv1 v1src v1 1k
vv2 v2src 0 0.85
rv2 v2src v2 1k
iiref 0 iref 0.5u
riref iref 0 10g

* CELL SIDE
xamp  vdd 0 vhold re re amp_step amp_hold ibn_amp lanca_ctrlamp
xhold vdd 0 v1 v2 sel track byp vhold keepnode we wdump lanca_holdpath
xkeep vdd 0 vhold keepnode keep ibp_keep lanca_keeper

* The held node has no DC path in hold. This silent 1 Tohm stands for the sample of V1 and only
* fixes the operating point (its corner with Chold is near 3 mHz, far below the band).
rheld v1 vhold 1e12 noisy=0

* BENCH ELECTRODE
* Rs keeps its thermal noise, so the figure includes the electrode's own share.
rs   re x  100
cdl  x  we 100n
ired x  we dc 0.25u ac 1
cpre re 0  2p
cpwe we 0  2p

* WORKING-ELECTRODE SIDE
xconv vdd 0 we wdump mout conv_step bias_en rng ibn_conv lanca_conveyor
xtrim vdd 0 we t5 t4 t3 t2 t1 t0 adc_en iref lanca_trim
xmir  vdd 0 mout mirout rng adc_en ibn_mir lanca_mirror
xvcm  vdd 0 adc_en vcm dump ibp_vcm lanca_vcm

* CONVERTER
* An integrator with its reset open has no operating point at a constant input current, so the
* reset switch is closed. The input steering is in its integrate position and the mirror sees the
* virtual ground at vcm through it, as in a conversion.
* The figure is the current into the integrator, so the OTA's voltage noise at the integrator's
* output is not in it.
vsense mirout adcin 0
xadc vdd 0 adcin dump vcm iref ref_pos ref_neg rst_int inten adc_en ibn_int ibp_cmp comp lanca_adc
xbcomp comp 0 0 vdd vdd comp_out sky130_fd_sc_hd__buf_2

* WIRE LOADS (ESTIMATES)
cwire_re     re     0 50f
cwire_we     we     0 50f
cwire_wdump  wdump  0 80f
cwire_mout   mout   0 30f
cwire_mirout mirout 0 40f
cwire_vcm    vcm    0 40f
cwire_dump   dump   0 40f
cwire_iref   iref   0 40f

* SENSE OUTPUT, 1 V PER A
hsense nout 0 vsense 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* SIGNAL GAIN
ac dec 40 1 1meg
let gain = mag(v(nout))
wrdata noise_gain.txt gain

* NOISE
* The spectrum plot comes before the integrated one, and the 1 asks for every device's share.
noise v(nout) ired dec 40 1 1meg 1
setplot previous
wrdata noise_spectrum.txt all
echo "irn_pa is an estimate from .noise of the hold state of a clocked circuit"
.endc

.end
