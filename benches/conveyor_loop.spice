* LANCA conveyor loop: regulated-cascode loop gain by double current injection

* At slow_cold the operating point needs more than the default 100 iterations in its last gmin
* step, and without a DC solution every measure fails.
.options itl1=1000

* SUPPLY
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* CASE 1: r0 open
ibc1 0 ibc1 1u
rbc1 ibc1 0 100meg
ibm1 0 ibm1 1u
rbm1 ibm1 0 100meg
ren1 hi en1 1k
rrg1 lo rg1 1k
rst1 lo st1 1k
vre1 re1 0 0.65
rs1 re1 x1 100
cdl1 x1 we1 {cdl}
xconv1 vdd 0 we1 wd1 mo1 st1 en1 rg1 ibc1 lanca_conveyor
xmir1 vdd 0 mo1 vcm1 rg1 en1 ibm1 lanca_mirror
vvcm1 vcm1 0 0.85
* test currents at the loop's two nodes
ix1 0 we1 dc 0 ac 1
ig1 0 xconv1.ga dc 0 ac 0

* CASE 2: r0 bypass
ibc2 0 ibc2 1u
rbc2 ibc2 0 100meg
ibm2 0 ibm2 1u
rbm2 ibm2 0 100meg
ren2 hi en2 1k
rrg2 lo rg2 1k
rst2 lo st2 1k
vre2 re2 0 0.65
rs2 re2 x2 100
cdl2 x2 we2 {cdl}
* bypass switch, sized as the hold path's own
xbyp2 we2 hi wd2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xconv2 vdd 0 we2 wd2 mo2 st2 en2 rg2 ibc2 lanca_conveyor
xmir2 vdd 0 mo2 vcm2 rg2 en2 ibm2 lanca_mirror
vvcm2 vcm2 0 0.85
* test currents at the loop's two nodes
ix2 0 we2 dc 0 ac 1
ig2 0 xconv2.ga dc 0 ac 0

* CASE 3: r1 open
ibc3 0 ibc3 1u
rbc3 ibc3 0 100meg
ibm3 0 ibm3 1u
rbm3 ibm3 0 100meg
ren3 hi en3 1k
rrg3 hi rg3 1k
rst3 lo st3 1k
vre3 re3 0 0.65
rs3 re3 x3 100
cdl3 x3 we3 {cdl}
xconv3 vdd 0 we3 wd3 mo3 st3 en3 rg3 ibc3 lanca_conveyor
xmir3 vdd 0 mo3 vcm3 rg3 en3 ibm3 lanca_mirror
vvcm3 vcm3 0 0.85
* test currents at the loop's two nodes
ix3 0 we3 dc 0 ac 1
ig3 0 xconv3.ga dc 0 ac 0

* CASE 4: r1 bypass
ibc4 0 ibc4 1u
rbc4 ibc4 0 100meg
ibm4 0 ibm4 1u
rbm4 ibm4 0 100meg
ren4 hi en4 1k
rrg4 hi rg4 1k
rst4 lo st4 1k
vre4 re4 0 0.65
rs4 re4 x4 100
cdl4 x4 we4 {cdl}
* bypass switch, sized as the hold path's own
xbyp4 we4 hi wd4 0 sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xconv4 vdd 0 we4 wd4 mo4 st4 en4 rg4 ibc4 lanca_conveyor
xmir4 vdd 0 mo4 vcm4 rg4 en4 ibm4 lanca_mirror
vvcm4 vcm4 0 0.85
* test currents at the loop's two nodes
ix4 0 we4 dc 0 ac 1
ig4 0 xconv4.ga dc 0 ac 0

* CASE 5: r0 step
ibc5 0 ibc5 1u
rbc5 ibc5 0 100meg
ibm5 0 ibm5 1u
rbm5 ibm5 0 100meg
ren5 hi en5 1k
rrg5 lo rg5 1k
rst5 hi st5 1k
vre5 re5 0 0.65
rs5 re5 x5 100
cdl5 x5 we5 {cdl}
* bypass switch, sized as the hold path's own
xbyp5 we5 hi wd5 0 sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xconv5 vdd 0 we5 wd5 mo5 st5 en5 rg5 ibc5 lanca_conveyor
xmir5 vdd 0 mo5 vcm5 rg5 en5 ibm5 lanca_mirror
vvcm5 vcm5 0 0.85
* test currents at the loop's two nodes
ix5 0 we5 dc 0 ac 1
ig5 0 xconv5.ga dc 0 ac 0

* CASE 6: r0 electrode open
ibc6 0 ibc6 1u
rbc6 ibc6 0 100meg
ibm6 0 ibm6 1u
rbm6 ibm6 0 100meg
ren6 hi en6 1k
rrg6 lo rg6 1k
rst6 lo st6 1k
cpad6 we6 0 2p
xconv6 vdd 0 we6 wd6 mo6 st6 en6 rg6 ibc6 lanca_conveyor
xmir6 vdd 0 mo6 vcm6 rg6 en6 ibm6 lanca_mirror
vvcm6 vcm6 0 0.85
* test currents at the loop's two nodes
ix6 0 we6 dc 0 ac 1
ig6 0 xconv6.ga dc 0 ac 0

* CASE 7: r1 electrode open
ibc7 0 ibc7 1u
rbc7 ibc7 0 100meg
ibm7 0 ibm7 1u
rbm7 ibm7 0 100meg
ren7 hi en7 1k
rrg7 hi rg7 1k
rst7 lo st7 1k
cpad7 we7 0 2p
xconv7 vdd 0 we7 wd7 mo7 st7 en7 rg7 ibc7 lanca_conveyor
xmir7 vdd 0 mo7 vcm7 rg7 en7 ibm7 lanca_mirror
vvcm7 vcm7 0 0.85
* test currents at the loop's two nodes
ix7 0 we7 dc 0 ac 1
ig7 0 xconv7.ga dc 0 ac 0

.param cdl=100n

.control
ac dec 20 1 100meg
alter @ix1[acmag]=0
alter @ix2[acmag]=0
alter @ix3[acmag]=0
alter @ix4[acmag]=0
alter @ix5[acmag]=0
alter @ix6[acmag]=0
alter @ix7[acmag]=0
alter @ig1[acmag]=1
alter @ig2[acmag]=1
alter @ig3[acmag]=1
alter @ig4[acmag]=1
alter @ig5[acmag]=1
alter @ig6[acmag]=1
alter @ig7[acmag]=1
ac dec 20 1 100meg
* r0 open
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
echo "r0_open: unity gain at $&fu1 Hz"
* r0 bypass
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
echo "r0_bypass: unity gain at $&fu2 Hz"
* r1 open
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
echo "r1_open: unity gain at $&fu3 Hz"
* r1 bypass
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
echo "r1_bypass: unity gain at $&fu4 Hz"
* r0 step
let z11 = ac1.v(we5)
let z21 = ac1.v(xconv5.ga)
let z12 = v(we5)
let z22 = v(xconv5.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu5 when loop_mag=1 fall=last
meas ac ph5 find loop_phase at=fu5
let pm = 180 + ph5
echo "pm_deg = $&pm"
echo "r0_step: unity gain at $&fu5 Hz"
* r0 electrode open
let z11 = ac1.v(we6)
let z21 = ac1.v(xconv6.ga)
let z12 = v(we6)
let z22 = v(xconv6.ga)
let loop = -z12 * z21 / (z11 * z22)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu6 when loop_mag=1 fall=last
meas ac ph6 find loop_phase at=fu6
let pm = 180 + ph6
echo "pm_deg = $&pm"
echo "r0_electrode_open: unity gain at $&fu6 Hz"
* r1 electrode open
let z11 = ac1.v(we7)
let z21 = ac1.v(xconv7.ga)
let z12 = v(we7)
let z22 = v(xconv7.ga)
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
