LANCA model parameters: sample pedestal on Chold and the stray fraction of the held node

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
ven s_en 0 {vdd}
ren s_en en 1k
xbias vdd 0 en ibn_amp ibn_conv ibn_mir ibn_int ibp_keep ibp_vcm ibp_cmp ibp_spare lanca_bias
* stand-ins for the bias diodes of the cells that this deck leaves out
xdconv ibn_conv ibn_conv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmir ibn_mir ibn_mir 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdint ibn_int ibn_int 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvcm ibp_vcm ibp_vcm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcmp ibp_cmp ibp_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SETPOINTS
vv1 v1s 0 0.65
rv1 v1s v1 1k
vv2 v2s 0 0.85
rv2 v2s v2 1k

* CONTROLS
* V1 is tracked with the bypass closed and sampled at 300 us, as in the settle phase, and the bypass
* opens at 315 us. The amplifier is in hold bias throughout.
vtrack tracka 0 pwl 0 {vdd} 300u {vdd} 300.005u 0
vbyp bypa 0 pwl 0 {vdd} 315u {vdd} 315.005u 0
xbsel lo 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbtrack tracka 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbbyp bypa 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2
xbkeep hi 0 0 vdd vdd keep sky130_fd_sc_hd__buf_2
xbastep lo 0 0 vdd vdd amp_step sky130_fd_sc_hd__buf_2
xbahold hi 0 0 vdd vdd amp_hold sky130_fd_sc_hd__buf_2

* HOLD PATH, KEEPER AND AMPLIFIER INPUT
* The amplifier follows the held node with the electrode open, as the loop does below its
* crossing, so its input pair loads the node as in hold.
xhold vdd 0 v1 v2 sel track byp vhold keepnode we wdump lanca_holdpath
xkeep vdd 0 vhold keepnode keep ibp_keep lanca_keeper
xamp vdd 0 vhold re re amp_step amp_hold ibn_amp lanca_ctrlamp
cpadre re 0 5p

* WORKING ELECTRODE
* WE and the dump node are held by sources behind 1 kOhm. WE rises by 10 mV after the sample.
vwe wes 0 pwl 0 0.45 320u 0.45 330u 0.46
rwe wes we 1k
vwd wds 0 0.45
rwd wds wdump 1k

* WIRE LOADS (ESTIMATES)
cwire_re    re    0 50f
cwire_we    we    0 50f
cwire_wdump wdump 0 80f

.tran 50n 360u
.control
run
let held = v(vhold) - v(we)
meas tran held_before find held at=299u
meas tran held_after find held at=310u
meas tran hold_start find v(vhold) at=318u
meas tran hold_end find v(vhold) at=360u
meas tran we_start find v(we) at=318u
meas tran we_end find v(we) at=360u
let pedestal = held_after - held_before
let ratio = (hold_end - hold_start) / (we_end - we_start)
option numdgt=10
print pedestal ratio
.endc
.end
