* LANCA conveyor loop: regulated-cascode loop gain by double current injection

* One conveyor and mirror, stepped through every case by alterparam and reset. With all seven
* cases in one netlist the extracted conveyor's operating point failed at slow_cold, although
* each case alone converged directly.
.options itl1=1000
.param rng=0 byp=0 step=0 open=0 cdl=100n

* SUPPLY
vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* BIAS AND CONTROLS
ibc 0 ibc 1u
rbc ibc 0 100meg
ibm 0 ibm 1u
rbm ibm 0 100meg
ren hi en 1k
vrg rgs 0 {rng * vdd}
rrg rgs rg 1k
vst sts 0 {step * vdd}
rst sts st 1k
vbyp bys 0 {byp * vdd}

* BENCH ELECTRODE
* The open electrode leaves WE with its pad only; 1 Pohm stands for the absent solution.
vre re 0 0.65
rs re x {open ? 1e15 : 100}
cdl x we {cdl}
cpad we 0 2p

* bypass switch, sized as the hold path's own
xbyp we bys wd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xconv vdd 0 we wd mo st en rg ibc lanca_conveyor
xmir vdd 0 mo vcm rg en ibm lanca_mirror
vvcm vcm 0 0.85

* test currents at the loop's two nodes
ix 0 we dc 0 ac 1
ig 0 xconv.ga dc 0 ac 0

.control
* r0 open
alterparam rng=0
alterparam byp=0
alterparam step=0
alterparam open=0
reset
alter @ix[acmag]=1
alter @ig[acmag]=0
ac dec 20 1 100meg
alter @ix[acmag]=0
alter @ig[acmag]=1
ac dec 20 1 100meg
let z11 = ac1.v(we)
let z21 = ac1.v(xconv.ga)
let z12 = ac2.v(we)
let z22 = ac2.v(xconv.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu1 when loop_mag=1 fall=last
meas ac ph1 find loop_phase at=fu1
let pm = 180 + ph1
echo "pm_deg = $&pm"
echo "r0_open: unity gain at $&fu1 Hz"

* r0 bypass
alterparam rng=0
alterparam byp=1
alterparam step=0
alterparam open=0
reset
alter @ix[acmag]=1
alter @ig[acmag]=0
ac dec 20 1 100meg
alter @ix[acmag]=0
alter @ig[acmag]=1
ac dec 20 1 100meg
let z11 = ac3.v(we)
let z21 = ac3.v(xconv.ga)
let z12 = ac4.v(we)
let z22 = ac4.v(xconv.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu2 when loop_mag=1 fall=last
meas ac ph2 find loop_phase at=fu2
let pm = 180 + ph2
echo "pm_deg = $&pm"
echo "r0_bypass: unity gain at $&fu2 Hz"

* r1 open
alterparam rng=1
alterparam byp=0
alterparam step=0
alterparam open=0
reset
alter @ix[acmag]=1
alter @ig[acmag]=0
ac dec 20 1 100meg
alter @ix[acmag]=0
alter @ig[acmag]=1
ac dec 20 1 100meg
let z11 = ac5.v(we)
let z21 = ac5.v(xconv.ga)
let z12 = ac6.v(we)
let z22 = ac6.v(xconv.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu3 when loop_mag=1 fall=last
meas ac ph3 find loop_phase at=fu3
let pm = 180 + ph3
echo "pm_deg = $&pm"
echo "r1_open: unity gain at $&fu3 Hz"

* r1 bypass
alterparam rng=1
alterparam byp=1
alterparam step=0
alterparam open=0
reset
alter @ix[acmag]=1
alter @ig[acmag]=0
ac dec 20 1 100meg
alter @ix[acmag]=0
alter @ig[acmag]=1
ac dec 20 1 100meg
let z11 = ac7.v(we)
let z21 = ac7.v(xconv.ga)
let z12 = ac8.v(we)
let z22 = ac8.v(xconv.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu4 when loop_mag=1 fall=last
meas ac ph4 find loop_phase at=fu4
let pm = 180 + ph4
echo "pm_deg = $&pm"
echo "r1_bypass: unity gain at $&fu4 Hz"

* r0 step
alterparam rng=0
alterparam byp=1
alterparam step=1
alterparam open=0
reset
alter @ix[acmag]=1
alter @ig[acmag]=0
ac dec 20 1 100meg
alter @ix[acmag]=0
alter @ig[acmag]=1
ac dec 20 1 100meg
let z11 = ac9.v(we)
let z21 = ac9.v(xconv.ga)
let z12 = ac10.v(we)
let z22 = ac10.v(xconv.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu5 when loop_mag=1 fall=last
meas ac ph5 find loop_phase at=fu5
let pm = 180 + ph5
echo "pm_deg = $&pm"
echo "r0_step: unity gain at $&fu5 Hz"

* r0 electrode open
alterparam rng=0
alterparam byp=0
alterparam step=0
alterparam open=1
reset
alter @ix[acmag]=1
alter @ig[acmag]=0
ac dec 20 1 100meg
alter @ix[acmag]=0
alter @ig[acmag]=1
ac dec 20 1 100meg
let z11 = ac11.v(we)
let z21 = ac11.v(xconv.ga)
let z12 = ac12.v(we)
let z22 = ac12.v(xconv.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu6 when loop_mag=1 fall=last
meas ac ph6 find loop_phase at=fu6
let pm = 180 + ph6
echo "pm_deg = $&pm"
echo "r0_electrode_open: unity gain at $&fu6 Hz"

* r1 electrode open
alterparam rng=1
alterparam byp=0
alterparam step=0
alterparam open=1
reset
alter @ix[acmag]=1
alter @ig[acmag]=0
ac dec 20 1 100meg
alter @ix[acmag]=0
alter @ig[acmag]=1
ac dec 20 1 100meg
let z11 = ac13.v(we)
let z21 = ac13.v(xconv.ga)
let z12 = ac14.v(we)
let z22 = ac14.v(xconv.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu7 when loop_mag=1 fall=last
meas ac ph7 find loop_phase at=fu7
let pm = 180 + ph7
echo "pm_deg = $&pm"
echo "r1_electrode_open: unity gain at $&fu7 Hz"

.endc
.end
