* LANCA hold path alone: sample pedestal on Chold when the tri-switch opens

* SUPPLY
vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* SETPOINT
vv1 v1s 0 0.65
rv1 v1s v1 1k
vv2 v2s 0 0.85
rv2 v2s v2 1k

* CONTROLS
* With the bypass closed, the hold path samples V1 at 300 us, tracks again from 400 us after the
* select has moved to V2 at 350 us, and samples V2 at 700 us. Sb tracks 0.85 V slowly at slow_cold,
* so each sample follows 300 us of tracking.
vsel sela 0 pwl 0 0 350u 0 350.005u {vdd}
vtrack tracka 0 pwl 0 {vdd} 300u {vdd} 300.005u 0 400u 0 400.005u {vdd} 700u {vdd} 700.005u 0
xbsel sela 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbtrack tracka 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbbyp hi 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2

* HOLD PATH
* The keeper is stood in for by a source at the held level behind 10 kOhm and 1 pF, its output
* impedance and capacitor. WE and the dump node are held by sources behind 1 kOhm.
xhp vdd 0 v1 v2 sel track byp vhold keep we wdump lanca_holdpath
vkp keeps 0 pwl 0 0.65 350u 0.65 350.1u 0.85
rkp keeps keep 10k
ckp keep 0 1p
vwe wes 0 0.45
rwe wes we 1k
vwd wds 0 0.45
rwd wds wdump 1k

* PEDESTAL
* The held voltage is read 1 us before each sample and 10 us after it.
.tran 10n 710u
.control
run
let held = v(vhold) - v(we)
meas tran before1 find held at=299u
meas tran after1 find held at=310u
meas tran before2 find held at=699u
meas tran after2 find held at=710u
let pedestal1 = abs(after1 - before1) * 1e6
let pedestal2 = abs(after2 - before2) * 1e6
echo "V1 held at $&before1 V"
echo "pedestal_uv = $&pedestal1"
echo "V2 held at $&before2 V"
echo "pedestal_uv = $&pedestal2"
.endc

.end
