* LANCA conveyor alone: regulated-cascode loop gain by double current injection

* At slow_cold the operating point needs more than the default 100 iterations in its last gmin
* step, and without a DC solution every measure fails.
.options itl1=1000

* SUPPLY
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* In each case mout is loaded by a kit LVT diode of the mirror's unit length in place of the mirror,
* and the loop is broken at WE and at the auxiliary amplifier's output ga.

* CASE 1: r0 cell
ibc1 0 ibc1 1u
rbc1 ibc1 0 100meg
ren1 hi en1 1k
rrg1 lo rg1 1k
rst1 lo st1 1k
vre1 re1 0 0.65
rs1 re1 x1 100
cdl1 x1 we1 100n
xconv1 vdd 0 we1 wd1 mo1 st1 en1 rg1 ibc1 lanca_conveyor
xld1 mo1 mo1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ix1 0 we1 dc 0 ac 1
ig1 0 xconv1.ga dc 0 ac 0

* CASE 2: r0 step
ibc2 0 ibc2 1u
rbc2 ibc2 0 100meg
ren2 hi en2 1k
rrg2 lo rg2 1k
rst2 hi st2 1k
vre2 re2 0 0.65
rs2 re2 x2 100
cdl2 x2 we2 100n
* bypass switch of the hold path, a kit nfet of its size, closed
xbyp2 we2 hi wd2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xconv2 vdd 0 we2 wd2 mo2 st2 en2 rg2 ibc2 lanca_conveyor
xld2 mo2 mo2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ix2 0 we2 dc 0 ac 1
ig2 0 xconv2.ga dc 0 ac 0

* CASE 3: r0 electrode open
ibc3 0 ibc3 1u
rbc3 ibc3 0 100meg
ren3 hi en3 1k
rrg3 lo rg3 1k
rst3 lo st3 1k
cpad3 we3 0 2p
xconv3 vdd 0 we3 wd3 mo3 st3 en3 rg3 ibc3 lanca_conveyor
xld3 mo3 mo3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ix3 0 we3 dc 0 ac 1
ig3 0 xconv3.ga dc 0 ac 0

* CASE 4: r1 electrode open
ibc4 0 ibc4 1u
rbc4 ibc4 0 100meg
ren4 hi en4 1k
rrg4 hi rg4 1k
rst4 lo st4 1k
cpad4 we4 0 2p
xconv4 vdd 0 we4 wd4 mo4 st4 en4 rg4 ibc4 lanca_conveyor
xld4 mo4 mo4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ix4 0 we4 dc 0 ac 1
ig4 0 xconv4.ga dc 0 ac 0

.control
ac dec 20 1 100meg
alter @ix1[acmag]=0
alter @ix2[acmag]=0
alter @ix3[acmag]=0
alter @ix4[acmag]=0
alter @ig1[acmag]=1
alter @ig2[acmag]=1
alter @ig3[acmag]=1
alter @ig4[acmag]=1
ac dec 20 1 100meg
* r0 cell
let z11 = ac1.v(we1)
let z21 = ac1.v(xconv1.ga)
let z12 = v(we1)
let z22 = v(xconv1.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu1 when loop_mag=1 fall=last
meas ac ph1 find loop_phase at=fu1
let pm = 180 + ph1
echo "pm_deg = $&pm"
echo "r0_cell: unity gain at $&fu1 Hz"
* r0 step
let z11 = ac1.v(we2)
let z21 = ac1.v(xconv2.ga)
let z12 = v(we2)
let z22 = v(xconv2.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu2 when loop_mag=1 fall=last
meas ac ph2 find loop_phase at=fu2
let pm = 180 + ph2
echo "pm_deg = $&pm"
echo "r0_step: unity gain at $&fu2 Hz"
* r0 electrode open
let z11 = ac1.v(we3)
let z21 = ac1.v(xconv3.ga)
let z12 = v(we3)
let z22 = v(xconv3.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu3 when loop_mag=1 fall=last
meas ac ph3 find loop_phase at=fu3
let pm = 180 + ph3
echo "pm_deg = $&pm"
echo "r0_electrode_open: unity gain at $&fu3 Hz"
* r1 electrode open
let z11 = ac1.v(we4)
let z21 = ac1.v(xconv4.ga)
let z12 = v(we4)
let z22 = v(xconv4.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu4 when loop_mag=1 fall=last
meas ac ph4 find loop_phase at=fu4
let pm = 180 + ph4
echo "pm_deg = $&pm"
echo "r1_electrode_open: unity gain at $&fu4 Hz"
.endc
.end
