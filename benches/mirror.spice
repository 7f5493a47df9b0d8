* LANCA mirror transfer, conveyor and mirror on the 2 uA range

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iconv 0 ibc 1u
rconv ibc 0 100meg
imir 0 ibm 1u
rmir ibm 0 100meg

* CONTROLS, STATIC THROUGH 1 KOHM
ven ctl_en 0 {vdd}
ren ctl_en en 1k
vrange ctl_range 0 {vdd}
rrange ctl_range range 1k
vstep ctl_step 0 0
rstep ctl_step step 1k

* ELECTRODE, CELL CURRENT SWEPT AS THE REDOX BRANCH
vre re 0 0.65
rs re x 100
cdl x we 100n
icell x we 0
vsense we win 0

* DUT
xconv vdd 0 win wdump mout step en range ibc lanca_conveyor
xmir vdd 0 mout out range en ibm lanca_mirror
* integrator virtual ground at vcm
vvcm out 0 0.85

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
dc icell -2u 2u 0.1u
let iout = -i(vvcm)
let m1_vds = v(mout) - v(win)
let mirror_vds = vdd - v(xmir.a0)
let cascode_vds = v(xmir.a0) - v(mout)
wrdata mirror_sweep.txt iout m1_vds mirror_vds cascode_vds
.endc
.end
