LANCA model parameters: control amplifier transconductance in step, hold and idle bias, output limits

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ven s_en 0 {vdd}
ren s_en en 1k
xbias vdd 0 en ibn_amp ibn_conv ibn_mir ibn_int ibp_keep ibp_vcm ibp_cmp ibp_spare lanca_bias
* stand-ins for the bias diodes of the cells that this deck leaves out
xdconv ibn_conv ibn_conv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmir ibn_mir ibn_mir 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdint ibn_int ibn_int 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdkeep ibp_keep ibp_keep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvcm ibp_vcm ibp_vcm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcmp ibp_cmp ibp_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIAS LEVEL, STATIC THROUGH 1 KOHM
vstep s_step 0 0
rstep s_step step 1k
vhold s_hold 0 {vdd}
rhold s_hold hold 1k

* AMPLIFIER AS A FOLLOWER
* The output is held at the setpoint V1 and the input moved around it, so the current into the
* holding source is the transconductance times the input difference.
vinp s_inp 0 0.65
rinp s_inp inp 1k
xamp vdd 0 inp re re step hold ibn_amp lanca_ctrlamp
vre re 0 0.65

* WIRE LOADS (ESTIMATES)
cwire_re  re  0 50f
cwire_inp inp 0 20f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let high = @vsup[dc]

* TRANSCONDUCTANCE NEAR BALANCE IN EACH BIAS
dc vinp 0.62 0.68 1m
let out = i(vre)
wrdata ctrlamp_hold.txt out
alter vhold dc = 0
dc vinp 0.62 0.68 1m
let out = i(vre)
wrdata ctrlamp_idle.txt out
alter vstep dc = $&high
dc vinp 0.62 0.68 1m
let out = i(vre)
wrdata ctrlamp_step.txt out

* OUTPUT LIMITS IN STEP BIAS
dc vinp 0.35 0.95 25m
let out = i(vre)
wrdata ctrlamp_limit.txt out
.endc
.end
