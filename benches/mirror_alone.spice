* LANCA mirror alone: transfer on the 2 uA range

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
imir 0 ib 1u
rmir ib 0 100meg

* CONTROLS, STATIC THROUGH 1 KOHM
ven ctl_en 0 {vdd}
ren ctl_en en 1k
vrange ctl_range 0 {vdd}
rrange ctl_range range 1k

* CONVEYOR SIDE
* Two kit LVT devices of the conveyor's M1 size stand in for it, with their gate held and the bias
* sink and the cell current drawn from their source.
vga ctl_ga 0 0.8
rga ctl_ga ga 1k
xm1a min ga win 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
xm1b min ga win 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
isink win 0 2.5u
icell win 0 0

* DUT
xmir vdd 0 min out range en ib lanca_mirror
* integrator virtual ground at vcm
vvcm out 0 0.85

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
dc icell -2u 2u 0.1u
let iout = -i(vvcm)
let m1_vds = v(min) - v(win)
let mirror_vds = vdd - v(xmir.a0)
let cascode_vds = v(xmir.a0) - v(min)
wrdata mirror_sweep.txt iout m1_vds mirror_vds cascode_vds
.endc
.end
