LANCA whole channel through a 200 mV step, settling, hold, release and the first short conversion
.include spice/lanca_channel.spice
.include spice/lanca_adc.spice

* The strap enters at a step with V1 held and settled in the operating point, so the reset release
* selects V2 and the whole cycle runs from there.
.param entry1=1 entry0=1 run=1 cal=0 short_conv=1 range=0
.param trst=300n
.include benches/lanca_controller.inc

* BENCH CLOCK
* 10.24 MHz with 2 ns edges (10 to 90%) shaped by tanh rather than by straight ramps. A PULSE
* source sets four breakpoints a period, and each one restarts the time step from a tenth of the
* last, which costs 40 points a period. This clock takes about 15, and the whole run a quarter less time.
bclk clksrc 0 v = {vdd / 2} * (1 + tanh(17 * sin(2 * pi * 10.24e6 * (time - 10n))))
rclk clksrc clkpad 50

vsup vdd 0 {vdd}
xchan vdd 0 re we v1 v2 iref clkpad clk comp_out
+ c_sel c_track c_byp c_keep c_amp_step c_amp_hold c_conv_step c_rng c_inten c_rst_int
+ c_ref_pos c_ref_neg c_adc_en c_bias_en c_t5 c_t4 c_t3 c_t2 c_t1 c_t0 lanca_channel

* BENCH ELECTRODE
rs    re x  100
cdl   x  we 100n
ired  x  we dc 0.25u
cpre  re 0  2p
cpwe  we 0  2p

* SETPOINTS AND REFERENCE CURRENT
vv1 v1src 0 0.65
rv1 v1src v1 1k
vv2 v2src 0 0.85
rv2 v2src v2 1k
iiref 0 iref 0.5u
riref iref 0 10g

* The operating point finds no DC solution on its own (gmin and source stepping fail), so the held
* node is given its tracked value.
.ic v(xchan.vhold)=0.65

* KLU is a fifth faster than the sparse solver here. The step is capped at 25 ns, under the
* controller's 30 ns output delay: d_cosim then always hands an output over within the step that
* carried its input, and never cuts back an accepted step, whose retry could move a crossing to
* before a time Icarus has already reached. A 50 ns cap took as long.
.options klu
.tran 5n 1.14m 0 25n

.control
set wr_singlescale
run
let e = v(we) - v(re)
meas tran we_before find v(we) at=240u
meas tran we_after find v(we) at=300u
meas tran e_sample find e at=700u
meas tran e_release find e at=1.09m
let we_move = 1000*abs(we_after - we_before)
echo "WE at 240 us $&we_before V, at 300 us $&we_after V"
echo "we_move_mv = $&we_move"
echo "E at the sample $&e_sample V, before the first conversion $&e_release V"
wrdata cycle.txt v(valid) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
