LANCA whole channel through a cycle, 20 ms of idle and the next 200 mV step, controls from the controller's trace
.include spice/lanca_channel.spice
.include spice/lanca_adc.spice

* CONTROLS
* Every control follows lanca_ctrl from a step entry, through the 24 conversions of the first cycle
* and into the next step, with the idle before that step cut to 20 ms. The trace is made by the
* Makefile from the RTL inside the model, which also closes the converter's loop.
.include build/bench/idle_step_controls.inc

vsup vdd 0 {vdd}
xchan vdd 0 re we v1 v2 iref clkpad clk comp_out
+ c_sel c_track c_byp c_keep c_amp_step c_amp_hold c_conv_step c_rng c_inten c_rst_int
+ c_ref_pos c_ref_neg c_adc_en c_bias_en c_t5 c_t4 c_t3 c_t2 c_t1 c_t0 lanca_channel

* BENCH CLOCK
* The clock paces only the controller, whose trace stands in for it here, so the pad is held low.
vclk clksrc 0 0
rclk clksrc clkpad 50

* BENCH ELECTRODE
rs    re x  100
cdl   x  we 100n
bred  x  we i = 0.5u*exp(-(time-t_step1)/2.5m)*u(time-t_step1) + 0.5u*exp(-(time-t_step2)/2.5m)*u(time-t_step2)
cpre  re 0  2p
cpwe  we 0  2p

* SETPOINTS AND REFERENCE CURRENT
vv1 v1src 0 0.65
rv1 v1src v1 1k
vv2 v2src 0 0.85
rv2 v2src v2 1k
iiref 0 iref 0.5u
riref iref 0 10g

* The reset state tracks V1, but the operating point converges only with the held node given, and
* at some corners only through ngspice's transient fallback, which can leave RE far from V1. The
* trace therefore holds reset for 20 ms.
.ic v(xchan.vhold)=0.65

.options klu
.tran 5u {t_stop} 0 5u

* CELL POTENTIAL
* In the last conversion before idle, at the end of the idle, and 3 ms after the second step.
.csparam at_convert={t_idle - 10u}
.csparam at_before={t_step2 - 10u}
.csparam at_after={t_step2 + 3m}

.control
run
let e = v(re) - v(we)
meas tran e_convert find e at=$&at_convert
meas tran e_before find e at=$&at_before
meas tran e_after find e at=$&at_after
let idle_move = 1000*(e_before - e_convert)
let step = 1000*abs(e_after - e_before)
let step_error = abs(step - 200)
echo "E in the conversions $&e_convert V, at the end of the idle $&e_before V, after the step $&e_after V"
echo "idle_move_mv = $&idle_move"
echo "step_mv = $&step"
echo "step_error_mv = $&step_error"
wrdata idle_step.txt v(re,we) v(xchan.vhold,we)
.endc
.end
