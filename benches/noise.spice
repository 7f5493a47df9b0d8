* LANCA input noise in hold on the 0.5 uA range, .noise estimate of the hold state

* This is a .noise estimate of a clocked circuit. The integrator, vcm and the references are left
* out and carry their own 50 pA of the budget.
* KLU breaks .noise, so the sparse solver is forced.
.options sparse

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven ena 0 {vdd}
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ibn1 ibn2 ibn3 ibn4 ibp1 ibp2 ibp3 ibp4 lanca_bias

* unused outputs, loaded as by their blocks
xdn4 ibn4 ibn4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp3 ibp3 ibp3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp4 ibp4 ibp4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SETPOINT AND REFERENCE CURRENT
vv1 v1s 0 0.65
rv1 v1s v1 1k
vv2 v2s 0 0.85
rv2 v2s v2 1k
iiref 0 iref 0.5u
riref iref 0 100meg

* CONTROLS
* Hold state: V1 held, keeper on, bypass open, control amplifier at hold bias, trim code 32.
vlo lo 0 0
vhi hi 0 {vdd}
xbsel lo 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbtrack lo 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbbyp lo 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2
xbkeep hi 0 0 vdd vdd keepen sky130_fd_sc_hd__buf_2
xbstep lo 0 0 vdd vdd step sky130_fd_sc_hd__buf_2
xbhold hi 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbcstep lo 0 0 vdd vdd cstep sky130_fd_sc_hd__buf_2
xbrange lo 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
xbt5 hi 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt4 lo 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 lo 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 lo 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 lo 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 lo 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbwen hi 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2

* HOLD PATH, KEEPER AND CONTROL AMPLIFIER
xhp vdd 0 v1 v2 sel track byp vhold keep we wdump lanca_holdpath
xkp vdd 0 vhold keep keepen ibp1 lanca_keeper
xca vdd 0 vhold re re step hold ibn1 lanca_ctrlamp

* The held node has no DC path of its own. This silent 1 Tohm stands for the sample of V1 and
* only fixes the operating point (its corner with Chold is near 3 mHz).
rheld v1 vhold 1e12 noisy=0

* ELECTRODE
rs re x 100
cdl x we 100n
ired x we dc 0.25u ac 1

* WORKING-ELECTRODE SIDE
xcv vdd 0 we wdump mout cstep wen range ibn2 lanca_conveyor
xtr vdd 0 we t5 t4 t3 t2 t1 t0 wen iref lanca_trim
xmr vdd 0 mout mo range wen ibn3 lanca_mirror

* The trim copies the Iref diode of the reference; its steering is off.
xref vdd 0 iref vcm vcm lo lo wen lanca_reference

* OUTPUT CURRENT INTO VCM, 1 V PER A
vvcm vcm 0 0.85
vsense mo vcm 0
hsense nout 0 vsense 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* conveyor gain from a 10 nA step of the redox current
op
let iout_low = i(vsense)
alter ired dc = 0.26u
op
let iout_high = i(vsense)
alter ired dc = 0.25u
let gain = abs(iout_high - iout_low) / 10n
echo "conveyor_gain = $&gain"
wrdata noise_gain.txt gain

noise v(nout) ired dec 40 1 1meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc

.end
