* LANCA settling of a 200 mV cell step, up and down, with bench-driven controls

.param tu = 100u
.param td = 4.1m
.param edge = 5n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiba 0 iba 1u
riba 0 iba 100meg
iibk ibk 0 1u
ribk ibk 0 100meg
iibc 0 ibc 1u
ribc 0 ibc 100meg
iibm 0 ibm 1u
ribm 0 ibm 100meg

* SETPOINT
vv1 v1s 0 0.65
rv1 v1s v1 1k
vv2 v2s 0 0.85
rv2 v2s v2 1k

* CONTROLS
* Each step: step bias and step sink at 0, sink off at 250 us, hold bias at 550 us, sample at 700 us,
* release at 800 us. Idle, with the bypass closed and the setpoint tracked, from 3.5 ms until the next step.
vsel sela 0 pwl 0 0 {tu} 0 {tu+edge} {vdd} {td} {vdd} {td+edge} 0
vstep stepa 0 pwl 0 0 {tu} 0 {tu+edge} {vdd} {tu+550u} {vdd} {tu+550u+edge} 0
+ {td} 0 {td+edge} {vdd} {td+550u} {vdd} {td+550u+edge} 0
vhold holda 0 pwl 0 0 {tu+550u} 0 {tu+550u+edge} {vdd} {tu+3.5m} {vdd} {tu+3.5m+edge} 0
+ {td+550u} 0 {td+550u+edge} {vdd}
vtrack tracka 0 pwl 0 {vdd} {tu+700u} {vdd} {tu+700u+edge} 0 {tu+3.5m} 0 {tu+3.5m+edge} {vdd}
+ {td+700u} {vdd} {td+700u+edge} 0
vbyp bypa 0 pwl 0 {vdd} {tu+800u} {vdd} {tu+800u+edge} 0 {tu+3.5m} 0 {tu+3.5m+edge} {vdd}
+ {td+800u} {vdd} {td+800u+edge} 0
vcstep cstepa 0 pwl 0 0 {tu} 0 {tu+edge} {vdd} {tu+250u} {vdd} {tu+250u+edge} 0
+ {td} 0 {td+edge} {vdd} {td+250u} {vdd} {td+250u+edge} 0
vkeep keepa 0 {vdd}
xbsel sela 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbstep stepa 0 0 vdd vdd step sky130_fd_sc_hd__buf_2
xbhold holda 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbtrack tracka 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbbyp bypa 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2
xbkeep keepa 0 0 vdd vdd keepen sky130_fd_sc_hd__buf_2
xbcstep cstepa 0 0 vdd vdd cstep sky130_fd_sc_hd__buf_2

* HOLD PATH, KEEPER AND CONTROL AMPLIFIER
xhp vdd 0 v1 v2 sel track byp vhold keep we wdump lanca_holdpath
xkp vdd 0 vhold keep keepen ibk lanca_keeper
xca vdd 0 vhold re re step hold iba lanca_ctrlamp

* WORKING ELECTRODE
* Conveyor on the 0.5 uA range; the mirror output goes to a 0.85 V dump through 1 kohm.
xcv vdd 0 we wdump mout cstep keepen 0 ibc lanca_conveyor
xmr vdd 0 mout mo 0 keepen ibm lanca_mirror
vdmp dmp 0 0.85
rdmp mo dmp 1k

* ELECTRODE
rs re x 100
cdl x we 100n
bred x we i = 0.5u*exp(-(time-tu)/2.5m)*u(time-tu)*u(td-time) + 0.5u*exp(-(time-td)/2.5m)*u(time-td)

.tran 1u {td+3.01m} 0 2u

.control
run
let e = v(we) - v(re)
wrdata settle.txt v(we) v(re)
meas tran e_up_early find e at=600u
meas tran e_up_late find e at=3.1m
meas tran e_down_early find e at=4.6m
meas tran e_down_late find e at=7.1m
let up = 1000*abs(e_up_early - e_up_late)
let down = 1000*abs(e_down_early - e_down_late)
echo "step up: E from $&e_up_early to $&e_up_late V"
echo "error_mv = $&up"
echo "step down: E from $&e_down_early to $&e_down_late V"
echo "error_mv = $&down"
.endc

.end
