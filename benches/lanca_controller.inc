* Controller in Icarus through d_cosim, its bridges and the bench's digital straps.
* The deck sets entry1 entry0 run cal short_conv range (0 or 1) and trst, the reset release time,
* and drives clkpad from its bench clock.

* RESET
vrst rstsrc 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd})

* STRAPS
ve1    s_e1    0 {entry1 * vdd}
ve0    s_e0    0 {entry0 * vdd}
vrun   s_run   0 {run * vdd}
vcal   s_cal   0 {cal * vdd}
vshort s_short 0 {short_conv * vdd}
vrange s_range 0 {range * vdd}

* A threshold band would give unknown levels, which Verilog counts as extra clock edges. Each
* crossing reaches the controller 5 ns late, in the quiet part after a clock edge, because d_cosim
* cannot take back a step that ngspice later rejects.
aadc [clk rstsrc s_e1 s_e0 s_run s_cal s_short s_range comp_out]
+ [d_clk d_rst d_e1 d_e0 d_run d_cal d_short d_range d_comp] adc_th
.model adc_th adc_bridge(in_low=0.9 in_high=0.9 rise_delay=5n fall_delay=5n)

actrl [d_clk d_rst d_e1 d_e0 d_run d_cal d_short d_range d_comp]
+ [d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_over
+  d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_caldone d_sel d_track d_byp d_keep d_amp_step d_amp_hold
+  d_conv_step d_rng d_inten d_rst_int d_ref_pos d_ref_neg d_adc_en d_bias_en] null lanca_ctrl_icarus
* Outputs leave 30 ns after the input that caused them. With a shorter delay d_cosim cuts back a
* time step that ngspice has already accepted whenever the step ran past the input, and the retried
* step can move a crossing earlier than a time Icarus has already reached. 10 ns was too short for
* the extracted core at the step sink's turn-off. A step longer than this delay is cut back all the
* same, so every bench caps its step below it (convert and power at their 5 ns print step, cycle at 25 ns).
.model lanca_ctrl_icarus d_cosim simulation="ivlng" delay=30n
+ sim_args=["$ROOT/build/ctrl/lanca_ctrl_cosim.vvp"]

* OPERATING-POINT PRESET
* d_cosim drives nothing until an input changes, so the operating point would see every control
* low. The entry's preset levels reach the bridges through these gates until 200 ns, while reset is
* still low and the controller already drives the same levels.
* The presets travel inverted and an inverter restores them. XSPICE starts every digital net at zero,
* so the first analog solve then sees every preset control high rather than every control low, where
* nothing holds WE against the cell current and slow_cold needed the transient fallback.
.param p_conv={(1 - entry1) * entry0}
vp_track   pa_track   0 pwl(0 {p_conv * vdd} 200n {p_conv * vdd} 201n {vdd})
vp_byp     pa_byp     0 pwl(0 {p_conv * vdd} 200n {p_conv * vdd} 201n {vdd})
vp_hold    pa_hold    0 pwl(0 {(1 - p_conv) * vdd} 200n {(1 - p_conv) * vdd} 201n {vdd})
vp_one     pa_one     0 pwl(0 0 200n 0 201n {vdd})
vp_range   pa_range   0 pwl(0 {(1 - range) * vdd} 200n {(1 - range) * vdd} 201n {vdd})
apre [pa_track pa_byp pa_hold pa_one pa_range] [n_track n_byp n_hold n_one n_range] adc_th
anot_track n_track p_track not_fast
anot_byp   n_byp   p_byp   not_fast
anot_hold  n_hold  p_hold  not_fast
anot_one   n_one   p_one   not_fast
anot_range n_range p_range not_fast
.model not_fast d_inverter(rise_delay=1p fall_delay=1p)
aor_track [d_track p_track] o_track or_fast
aor_byp   [d_byp p_byp]     o_byp   or_fast
aor_hold  [d_amp_hold p_hold] o_amp_hold or_fast
aor_adc   [d_adc_en p_hold] o_adc_en or_fast
aor_keep  [d_keep p_one]    o_keep  or_fast
aor_bias  [d_bias_en p_one] o_bias_en or_fast
aor_rst   [d_rst_int p_one] o_rst_int or_fast
aor_t5    [d_t5 p_one]      o_t5    or_fast
aor_rng   [d_rng p_range]   o_rng   or_fast
.model or_fast d_or(rise_delay=1p fall_delay=1p)

adac [d_sel o_track o_byp o_keep d_amp_step o_amp_hold d_conv_step o_rng d_inten o_rst_int
+     d_ref_pos d_ref_neg o_adc_en o_bias_en o_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+     d_valid d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+    [c_sel c_track c_byp c_keep c_amp_step c_amp_hold c_conv_step c_rng c_inten c_rst_int
+     c_ref_pos c_ref_neg c_adc_en c_bias_en c_t5 c_t4 c_t3 c_t2 c_t1 c_t0
+     valid code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] dac_edges
.model dac_edges dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n input_load=1f)
