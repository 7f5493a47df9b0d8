* LANCA hold path alone: droop of the held setpoint with the keeper 2 mV off, no clock

* ngspice puts gmin across every junction, and 1 pS alone would read as tens of mV/s on 50 pF.
.options gmin=1e-16 abstol=1e-16

* SUPPLY
vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* SETPOINT
vv1 v1s 0 0.65
rv1 v1s v1 1k
vv2 v2s 0 0.85
rv2 v2s v2 1k

* CONTROLS
* V2 is sampled at 300 us and the bypass opens at 400 us.
vtrack tracka 0 pwl 0 {vdd} 300u {vdd} 300.005u 0
vbyp bypa 0 pwl 0 {vdd} 400u {vdd} 400.005u 0
xbsel hi 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbtrack tracka 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbbyp bypa 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2

* HOLD PATH
* The keeper is stood in for by a source 2 mV above the setpoint, the most that its offset may be,
* behind 10 kOhm and 1 pF, its output impedance and capacitor. WE and the dump node are held by
* sources behind 1 kOhm.
xhp vdd 0 v1 v2 sel track byp vhold keep we wdump lanca_holdpath
vkp keeps 0 0.852
rkp keeps keep 10k
ckp keep 0 1p
vwe wes 0 0.45
rwe wes we 1k
vwd wds 0 0.45
rwd wds wdump 1k

.tran 10u 51.3m 0 20u

.control
run
* Chold returns to WE, so the held setpoint is the voltage across it
let held = v(vhold) - v(we)
wrdata droop.txt held
.endc

.end
