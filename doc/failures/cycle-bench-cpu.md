# Cycle bench: CPU time of the whole channel

The cycle bench runs the whole channel with its controller from a 200 mV step to the end of the first short conversion, 1.14 ms of a 10.24 MHz clock (11,670 periods). With the bench clock of the convert bench, a PULSE source with 2 ns edges, this would have taken well over an hour at tt. The time step is set by the clock edges, not by `.tran`: each PULSE source sets four breakpoints a period, ngspice restarts the step at a tenth of the last one after each, and the step can at most double. We counted the accepted points per clock period in the run logs (`No. of Data Rows`) before each change.

All runs below are hand runs at tt with signoff's start-up file, one thread, the whole channel as in `spice/lanca_channel.spice`.

| Attempt | Run | Points a period | CPU |
|---|---|---|---|
| Convert state as landed (sparse solver, step capped at 5 ns by `.tran 5n`) | convert, 10 us | 50 | 44.8 s |
| KLU | convert, 10 us | 50 | 36.9 s |
| KLU, step capped at 50 ns | convert, 10 us | 40 | 35.3 s |
| KLU, 50 ns, `method=gear` | convert, 10 us | 52 | 58.6 s |
| KLU, 50 ns, `bypass=1` | convert, 10 us | 44 | 38.6 s |
| KLU, 50 ns, PULSE clock | cycle, first 20 us after the step | 40 | 85 s |
| KLU, 50 ns, tanh-shaped clock with 2 ns edges | cycle, first 20 us | 12.6 | 53 s |
| as above, step capped at 10 ns or 20 ns | cycle, first 20 us | 20 and 17 | 56 s and 62 s |
| KLU, 50 ns, PULSE clock | cycle, whole 1.14 ms | 39 | 3580 s |
| KLU, 50 ns, tanh-shaped clock | cycle, whole 1.14 ms | 14.6 | 2704 s |

Gear integration and device bypass both cost more points than they saved. The tanh-shaped clock has the same 2 ns edges (10 to 90%) and no breakpoints, so the step follows the circuit's own truncation error. In the convert state it saves nothing, because the integrator and comparator then need the points anyway, so the convert bench keeps its PULSE clock.

The first tanh run stopped after 3.3 us with "time reversal in Icarus Shim VPI". d_cosim cannot take back a time step that ngspice rejects after the controller has seen an input, and with larger steps ngspice rejects steps at the clock edges. Each adc_bridge crossing now reaches the controller 5 ns after it happens, in the quiet part after the edge. The 5 ns is 0.026 of a count in the comparator's path and moves no code (convert at tt still reads 34).

That was not enough. The same deck under signoff, which differs from the hand run only in how the clock's expression is written, reversed twice, at 250.23 us and at 1103.5 us, both where the controller changes an output (the sink turn-off and the start of the first integration). d_cosim hands an output over directly only while the step that carried its input ends less than its output delay (1 ns by default) after that input. Otherwise it cuts back a step that ngspice has already accepted, and the retried step can move the input's crossing earlier than the time Icarus has reached. The controller model's output delay is now 10 ns, which is still a tenth of a clock period and moves the start and end of each integration and deintegration alike.

Both whole runs read the same first code (33), the same WE move at the sink turn-off (0.917 mV) and the same E at the sample (-0.44322 V), so the clock's shape does not reach the figures. The whole cycle bench now takes 45 minutes at tt: 170,365 accepted and 109,083 rejected time points, with 2.0 million Newton iterations, so one point costs about 16 ms. This is over the 30 minutes we aimed at. The remaining lever is the device count (the trim array and the conveyor hold 265 of the channel's 600 transistors), which changes blocks that are otherwise finished, so the bench keeps `minutes = 60`. No tolerance was changed in any of these runs.

The power bench showed that an entry at a step finds no DC operating point (gmin and source stepping fail) and falls back to a transient one, which signoff notes. The cycle bench therefore sets the held node to its tracked value with `.ic`. A whole hand run of that deck at tt took 3149 s and read code 34, as the run without it did.

## Extracted core and the controller's output delay

With the drawn cells simulated from Magic's extraction, every finger a transistor, the cycle bench ran past 56 minutes and was stopped. With the parallel fingers merged (`doc/failures/extracted-core-cpu.md`) it took 41.6 minutes, but d_cosim reported three time reversals at 250.2 us, the step sink's turn-off, which void the run. The step that carried the controller's output there ran more than the 10 ns output delay past its input. The controller model's outputs now leave 30 ns after their input, still under a third of a count. The convert and convert_2ua benches read the same codes with it (32 and 48 at every corner).

## Step cap under the controller's output delay

The project's CI run of the commit before the step cap (the second one named "CI time of the last clean-clone run (documents only)") ended SIGNOFF FAIL for `signoff/lanca.toml` at its spec check, after 2902 s, while the same code passed three clean-clone runs here. The part of that log that was kept names neither the row nor the run, so the cause was not seen. The CI log now ends with every failed check and item of each configuration.

The cycle bench was the one run left open to d_cosim's cut-back. d_cosim replays an input when ngspice accepts the step that carried it, and if the controller answers more than its output delay (30 ns) before the end of that step, it cuts the accepted step back; the retried step can move a crossing to before the time Icarus has reached, which voids the run. The convert and power benches set no cap, and ngspice holds their step to the 5 ns print step (their logs hold at least one point each 5 ns), but the cycle bench allowed 50 ns. With the step capped at 25 ns the cut-back cannot happen, as we read d_cosim's source (ngspice's `cfunc.mod`): an input is replayed at the end of the step that carried it, so the controller's answer is never more than one step old.

Hand runs with `signoff sim signoff/lanca.toml cycle --corner tt` (two at once on 8 cores), and a whole `signoff run --only spec -j 6` of the old bench with glibc's FMA and AVX paths turned off (`GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX`, so the last bits of exp and log differ as on another processor):

| Run | Step cap | Output delay | Accepted points | Time | Code |
|---|---|---|---|---|---|
| CI run here, 23 December 2026 | 50 ns | 30 ns | 178,673 | 2460 s | 32 |
| whole spec run, other libm paths | 50 ns | 30 ns | 173,953 | 2605 s | 32 |
| hand run | 50 ns | 55 ns | 158,282 | 2198 s | 32 |
| hand run | 25 ns | 30 ns | 175,122 | 2423 s | 32 |
| hand run, other libm paths | 25 ns | 30 ns | 173,966 | 2491 s | 32 |
| CI run here with the 25 ns cap, 23 December 2026 | 25 ns | 30 ns | 166,299 | 2351 s | 32 |

The other libm paths changed the step sequence (4,700 fewer points) but not the code, and no run reported a time reversal, so the failure was not reproduced here. A 55 ns delay would also close the cut-back, with fewer points, but it moves every control past the next falling clock edge and the first code's valid flag 1.6 us later; the 25 ns cap keeps the 30 ns delay at no cost in time. No tolerance was changed.
