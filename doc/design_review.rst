Design review
=============

The plan was reviewed before any design work by reading and hand calculation, a second reading
added three cases, the first transistor cut was run at the three corners, and the revised plan
was read again. Every finding below has its failing case, the fix we carry (or the reason there
is none yet) and the run or test that shows it. "Open" means the fix is not built or its row is
not met yet, and the row or part is then listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A rising step needs 20 nC to leave WE toward vss, and followers driven from the
       auxiliary output can only source, so the cell is still 79 mV off at 500 us with 30 uA.
     - fatal
     - Switched 250 uA NMOS step sink on wdump and a 450 uA dump follower.
     - ``settle`` steps both ways and prints both errors; ``cycle``.
   * - 2
     - At slow_cold a standard PMOS mirror puts its input node below WE, so M1 has no
       drain-source voltage and Zin rises to about 30 kOhm.
     - fatal
     - LVT mirror and cascode, LVT auxiliary device, LVT NMOS input pair in the control amp.
     - ``mirror`` prints the headroom of M1 and the mirror at every corner; ``conversion``.
   * - 3
     - A Miller follower at 40 nV/rtHz needs 7 to 10 nF of compensation, and the control amp
       alone then gives 1.8 to 5.6 nA.
     - fatal
     - The cell is the dominant pole in every bias, with no Miller capacitor where the cell
       loads it.
     - ``ctrl_loop`` at 10 nF, 100 nF and open; ``noise``.
   * - 4
     - Release and bias-change charge drain through 210 us and 600 us time constants into the
       first conversions, 17 to 21 counts of a short conversion.
     - serious
     - Sequence with the sink off at 250 us, hold bias at 550 us, sample at 700 us, release at
       800 us, first conversion at 1.1 ms, and the hold capacitor returned to WE.
     - ``cycle`` (first conversion after a step).
   * - 5
     - One minimum junction on vhold leaks more than the droop budget at fast_hot, and
       ngspice's default gmin and abstol read as 10 to 40 mV/s.
     - serious
     - Chold 50 pF, Sb an LVT PMOS in its own well on the middle node, gmin and abstol of
       1e-16 in the droop bench.
     - ``droop`` with 8 mismatch samples; ``tests/test_droop_rate.py`` (50 pF with 100 fA
       reads 2 mV/s).
   * - 6
     - Nothing drives vcm or the dump node, so a floating dump drives the mirror output to a rail.
     - serious
     - ``lanca_vcm``, a poly divider and a class-AB buffer, on in step, settle and convert.
     - ``convert`` and ``cycle`` run it; ``startup``.
   * - 7
     - Convert and idle start 1 ms and 21 ms after reset, too long to replay in every
       transistor bench.
     - serious
     - ``entry[1:0]`` strap sampled at reset release, with the preset levels in the operating
       point.
     - Logic bench reset cases; ``convert`` and ``power`` enter through the strap.
   * - 8
     - Kit inverters between the bridges and the switches flip every control.
     - serious
     - Non-inverting ``sky130_fd_sc_hd__buf_2`` on every control, active-high pins.
     - ``conversion`` reads 32 counts with the real buffers.
   * - 9
     - WE is the auxiliary device's Vgs, so a bias change between phases moves it by 12 to
       37 mV.
     - serious
     - The auxiliary current and the bias sink keep one value in every phase of a range.
     - ``settle`` and ``cycle``.
   * - 10
     - The auxiliary device's 1/f noise alone gives about 590 pA with a standard device.
     - serious
     - LVT auxiliary device of 1000 um2, bias sink and pedestal with L of 15 um or more.
     - ``noise`` includes every device's 1/f noise.
   * - 11
     - A 2080-count frame leaves no count for the sign decision or the comparator's delay, and
       +1024 does not fit the code.
     - minor
     - 2112-count frame, deintegration of at most 1056 counts, signed subtraction, clamp at
       1023 with over_range.
     - Logic bench full-scale, over-range and near-zero cases.
   * - 12
     - A trim reset to 0 puts 32 nA of offset into every transistor bench.
     - minor
     - Trim resets to 6'b100000.
     - Logic reset test; ``conversion``.
   * - 13
     - 80 to 140 flip-flops at 5.12 MHz draw more than the 10 uA budgeted in idle.
     - minor
     - 20 uA when active and the clock gated to clk/256 in idle.
     - ``power``.
   * - 14
     - With the electrode open both loops see only pad capacitance and may ring.
     - minor
     - Both stability benches include the open electrode.
     - ``ctrl_loop``, ``conveyor_loop``.
   * - 15
     - A range change during conversions steps the bias sink and spoils three or four
       conversions.
     - minor
     - The range input is taken only in idle.
     - Logic bench case "range ignored while converting".
   * - 16
     - The cycle bench runs about 1 ms of a 10.24 MHz clock and would take 12 to 30 minutes.
     - minor
     - The settle bench drives its controls without a clock, convert enters through the strap.
     - CI run time in the README.
   * - 17
     - kT/C of a 20 pF hold capacitor gives 0.9 to 1.3 nA rms in the first conversions.
     - minor
     - Chold 50 pF, sampled 400 us before the first integration.
     - ``cycle``; the model's records (open).
   * - 18
     - A hold loop crossing at 250 Hz supplies only half of a 0.25 uA cell current at the
       first conversion, so a short code reads about 16.
     - serious
     - Hold crossing of 1.5 to 2.5 kHz at 100 nF (now 1589, 1821 and 1767 Hz at tt, slow_cold
       and fast_hot with the two-stage amplifier), and the hold-loop transfer in the charge
       budget.
     - ``cycle``; ``ctrl_loop`` prints the hold crossing.
   * - 19
     - One trim code found on the 0.5 uA range leaves 15 nA on the 2 uA range.
     - serious
     - The search runs on the 0.5 uA range. The controller then averages 64 zero-input
       conversions on the 2 uA range and subtracts their mean, kept in quarter counts, from
       every code of that range.
     - Logic bench cases on both ranges and searches ending at either end of the trim; fault
       ``ctrl_wide_offset_sign``. The model's offset bench gives the 2 uA range within 1.0 nA
       at tt; the 0.5 uA range is finding P4.
   * - 20
     - Turning the step sink off at the bias change moves WE by about 6 mV just as the loop
       slows.
     - serious
     - Sink off at 250 us under step bias, bias change at 550 us.
     - ``cycle`` prints the WE move at the sink turn-off; logic bench times.
   * - 21
     - The first-cut control amp gives 330 nV/rtHz at 1 kHz and 4.0 nA through the window,
       and is a current-mirror OTA rather than a two-stage class-AB amplifier.
     - fatal
     - Two-stage class-AB amplifier, cell-compensated, with an LVT pair at 178 uA of tail in hold
       and its bias gates sampled at the start of hold. noise_hold is 324, 309 and 366 pA on the
       extracted core, the amplifier's share 208, 207 and 232 pA. Its own vn is 7.4 nV/rtHz at
       1 kHz and 5.2 at 5 kHz at tt, above the 5 nV/rtHz aimed at (``doc/failures``); 260 uA of
       tail would reach it and break the power limit.
     - ``noise`` prints the control amp's share; ``ctrl_loop``.
   * - 22
     - The noise bench stopped at every corner and printed no figure, and the mirror ended in
       an ideal source.
     - serious
     - The bench loads the mirror with the integrator's input, and a tested script integrates
       the spectrum with the window.
     - ``noise`` at every corner; ``tests/test_noise_window.py``.
   * - 23
     - The mirror's transfer bends by 0.160% of full scale at fast_hot, where its units sit in
       weak inversion and the input cascode is left with 18 mV.
     - serious
     - The bend came from the cascode bias, which left the mirror units at the -2 uA end with
       0.27 V at fast_hot. One 1/8 unit now biases the cascodes and the units are 16/16, giving
       0.022 %, 0.003 % and 0.035 % on the schematic (third attempt, ``doc/failures``).
     - ``mirror_linearity`` at every corner; ``mirror`` prints both headrooms.
   * - 24
     - Conversion reads 4 counts high at fast_hot, with the dump node 218 mV below vcm.
     - serious
     - The dump figure was stale, the vcm buffer's error amplifier already held dump within
       1.5 mV. The error came from the pedestal, whose drains sat at vcm while the bias sink it
       cancels sits at WE (15 to 25 nA), and from leaking range-1 cascodes. The pedestal is now
       cascoded to WE's level and the range-1 units are off at their gates. Codes 32, 32, 32.
     - ``conversion`` at every corner; ``convert`` prints dump minus vcm.
   * - 25
     - Nothing converts on the 2 uA range, and the range control was low in the operating
       point.
     - serious
     - The range is preset in the operating point, and a row of our own converts 1.5 uA on the
       2 uA range (48, 48, 48 on the schematic).
     - ``range_2ua`` at every corner; logic bench case "range preset during reset".
   * - 26
     - The whole channel costs 40 to 50 time points a clock period, so the cycle bench would
       take over two hours.
     - serious
     - First conversion at 1.1 ms, KLU, and a bench clock with tanh-shaped 2 ns edges, which
       takes 15 points a period instead of 40 (``doc/failures/cycle-bench-cpu.md``). With the
       extracted core its parallel fingers are merged into one instance each. The bench still
       needs about 42 minutes, over the 30 aimed at.
     - Run time of ``cycle`` in the README.
   * - 27
     - With Chold to ground WE steps 0.25 to 0.45 mV at release and 25 to 45 pC reach the
       first conversions.
     - serious
     - Chold returns to WE, so the loop holds E and a WE move carries RE with it.
     - ``cycle``; ``ctrl_loop`` with the Chold path in hold; ``droop`` measured against WE.
   * - 28
     - Charge terms were decayed with the wrong time constants, and three of them alone gave
       1.8 counts.
     - serious
     - Terms recomputed for each phase, hold crossing of 1.5 kHz or more at every corner.
     - ``cycle``.
   * - 29
     - The auxiliary device cannot reach 8 nV/rtHz at 6 uA.
     - minor
     - Run it at 10 uA or more (open); with the hold on WE only the stray fraction reaches the cell.
     - ``noise`` with the conveyor's share.
   * - 30
     - The convert bench's operating point converged only through ngspice's transient
       fallback.
     - minor
     - Every control has its preset level and the held node its value in the deck. XSPICE
       starts every digital net low, so the first solve saw the whole channel off, and the
       presets now pass the bridges inverted and are restored by an inverter.
     - ``convert`` and ``convert_2ua`` logs at every corner; ``cycle`` at tt.

Findings of our own benches, not in the plan's review:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - In sink off the control amp is at step bias while WE sits on the 1 uA dump follower,
       whose impedance rises inductively to 10 kOhm, so the loop crosses near 1 MHz with
       31 degrees of margin.
     - serious
     - Dump follower at five times the bias sink, constant in every phase
       (``doc/failures/ctrl-loop-sink-off-margin.md``).
     - ``ctrl_loop`` prints the margin of every phase of the cycle.
   * - P2
     - The conveyor loop bench's operating point failed at slow_cold, so its row printed no
       figure there.
     - minor
     - More iterations for the operating point in the deck.
     - ``conveyor_loop`` at slow_cold.
   * - P3
     - With the extracted conveyor the conveyor loop bench's operating point failed at
       slow_cold. Its seven cases sat in one netlist, and every stepping method failed on the
       whole, although each case alone converged directly.
     - minor
     - One conveyor and mirror stepped through the cases by alterparam and reset.
     - ``conveyor_loop`` at slow_cold.
   * - P4
     - The conveyor's bias sink and the mirror's pedestal take their 1 uA from two outputs of
       the bias generator, whose 4/4 PMOS devices mismatch by 25 nA sigma, and the trim steps
       came out at 0.905 nA, so the offset before the trim (29 nA sigma) passed the trim's
       reach in 5 to 6 of 12 samples.
     - serious
     - Those two outputs 16/16, and the trim's unit diode and fixed sink resized for 1 nA
       steps (``doc/failures/offset-trim-range.md``). About 13.5 nA sigma remains against the
       8 nA of the plan, so the trim covers 2.2 sigma. The rest sits in the drawn conveyor and
       mirror.
     - ``offset`` with 12 samples at each corner.
   * - P5
     - With larger bias outputs the start-up bench's diode loads rang from one time point to
       the next under trapezoidal integration, so its check found no settled current.
     - minor
     - The start-up bench integrates with gear. A row of our own holds the start-up at slow
       devices and 1.9 V, the crossing where the first run read 300 us. That run may have seen
       the oscillation of P6 instead, and it was not repeated on the old tree.
     - ``startup``; row ``bias_startup_high_supply``.
   * - P6
     - At 1.9 V with typical or high resistors the generator's start-up branch stayed on, so
       MS1 closed a second loop through the slow ns node. With the 4/4 outputs it oscillated
       at 7.9 MHz and the short conversion read 28 at ff_rc_high. With the 16/16 outputs it
       still rang (damping 0.06 at ss, 1.9 V, 0 C, high resistors), and the core current
       rose by 15 to 30 % and followed the supply.
     - serious
     - MS2 40/0.5 in place of 10/0.5 holds ns near ground, so MS1 is off at every corner run
       (``doc/failures/lanca_bias-startup-release.md``).
     - ``bias_kick``; rows ``bias_ring`` and ``bias_ring_high_supply``, and ``convert`` at the
       crossings (``make crossings``).
   * - P7
     - The droop bench started the control amplifier in hold bias, where only the solver sets
       its sampled gates. In the samples whose operating point fell back to a transient, the
       tail gate sat near 0 V and the held node drooped at up to 80 mV/s (slow, cold corners).
       Entered from step bias, as the controller does, fast_hot drooped at up to 2.2 mV/s,
       because the cascode gate's sample is pulled 65 mV low at the hold edge and leaks back.
     - serious
     - The bench enters hold from step bias, and a 5 pF MIM capacitor holds the cascode gate
       (``doc/failures/lanca_ctrlamp-sampled-gates-droop.md``). It costs about 10 pA of noise.
     - ``droop`` at fast_hot and row ``droop_slow_cold``, 8 samples each.
   * - P8
     - Entering idle, the input pair's channel charge moved the held node by 27 to 43 mV, and
       the cell followed it, so the next step missed 200 mV by as much.
     - serious
     - The controller tracks the setpoint in idle.
     - Row ``idle_step``.
   * - P9
     - With 8 mismatch samples the mirror's transfer bent by up to 0.143 % of full scale. A
       threshold offset between the output unit and the input units moves the copy by gm times
       the offset, and gm of the 16/16 units, which run in moderate inversion, is far from
       proportional to their current.
     - serious
     - Each unit is four 16/16 LVT devices in series. The range 1 cascode gate switch is an
       NMOS, because the PMOS one sat in weak inversion at slow_cold, and the cascode bias
       diode is 1/12. Worst samples 0.064 %, 0.076 % and 0.052 % at tt, slow_cold and
       fast_hot.
     - ``mirror_linearity`` (8 samples at tt) and ``mirror_linearity_corners`` (8 samples
       at slow_cold and fast_hot).
