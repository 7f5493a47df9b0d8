LANCA bias generator start-up under slow and fast supply ramps
.param tramp=1u
.param tstop={tramp + 300u}

vsup vdd 0 pwl(0 0 {tramp} {vdd})
ven en_drv 0 pwl(0 0 {tramp} {vdd})
ren en_drv en 10k

xbias vdd 0 en ibn1 ibn2 ibn3 ibn4 ibp1 ibp2 ibp3 ibp4 lanca_bias

* BLOCK DIODE LOADS
vmn1 ibn1 dn1 0
vmn2 ibn2 dn2 0
vmn3 ibn3 dn3 0
vmn4 ibn4 dn4 0
xdn1 dn1 dn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn2 dn2 dn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3 dn3 dn3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn4 dn4 dn4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmp1 dp1 ibp1 0
vmp2 dp2 ibp2 0
vmp3 dp3 ibp3 0
vmp4 dp4 ibp4 0
xdp1 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp3 dp3 dp3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp4 dp4 dp4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Trapezoidal integration leaves a point-to-point ringing of the diode loads' capacitive current
* after the ramp (tens of microvolts on their 0.8 pF at 100 ns steps) that never decays, so the
* bench integrates with gear.
.options method=gear
.tran 100n {tstop} uic
.csparam tstop={tstop}

.control
run
wrdata startup.txt v(vdd) i(vmn1) i(vmn2) i(vmn3) i(vmn4) i(vmp1) i(vmp2) i(vmp3) i(vmp4)
meas tran ibias find i(vmn1) at=$&tstop
let ibias_ua = ibias * 1e6
echo "ibias_ua = $&ibias_ua"
.endc
.end
