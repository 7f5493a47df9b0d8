# Controller flow

The controller (`lanca_ctrl` in `rtl/lanca_ctrl.sv`, with its latch-based clock gate `lanca_ctrl_gate`) is taken from RTL to a routed block by the kit's stock OpenROAD flow in `$FLOW_HOME` on sky130hd. `sh scripts/flow.sh` runs the whole flow into `build/flow` (or `$SIGNOFF_DIR/flow`) and prints three figures:

    route_violations = N
    setup_slack_ns = X
    hold_slack_ns = X

The `flow` bench in `signoff/lanca.toml` reads them for the rows flow_routing, flow_setup and flow_hold. The script fails when the flow stops or when a figure cannot be read from its report.

## Settings

The flow is configured by `flow/config.mk` and constrained by `flow/constraint.sdc`.

- The RTL is read by the flow's Yosys through `read_slang` (`SYNTH_HDL_FRONTEND = slang`). The flow's default `read_verilog -sv` stops on the function `magnitude`.
- `SYNTH_ARGS` is left at the flow's default. Adders are mapped to ripple chains of `ha_1` and `fa_1`, and the longest register path (from `sign` through the trim search's sum into `best_trim`) arrives 17.4 ns into the 97.66 ns period at the slow corner, so `-noabc` is not needed.
- `TMPDIR` is set to `/tmp` because ABC hangs on a long temporary path.
- The die is 170 um square with a 150 um core, which the cells fill to 54%.
- The flow repairs both corners, with setup and hold margins of 0.1 ns.
- Timing-driven global placement is turned off, because every path has more than 28 ns of slack.

| Corner | Liberty | Bounds |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60` | slow_cold (ss, 1.7 V, 0 C) |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | fast_hot (ff, 1.9 V, 70 C) |

The clock `clk` has a period of 97.66 ns (10.24 MHz). Every other input and every output is given 19.53 ns (20% of the period) against `clk` as both its minimum and its maximum delay, because the analog side is slow. Inputs are driven by a `buf_2` and outputs carry 10 fF. Cell and net delays are derated by 0.95 early and 1.05 late.

## Clock gate

The gate's latch is mapped to `dlxtn_1` and its AND to `and2_1`. The tree builder treats the AND gate as a sink of the `clk` tree and builds a second tree for `gclk` (132 registers). The latch and the prescaler (9 sinks) get a tree of their own, delayed to match the gated registers. OpenSTA infers a clock-gating check on the AND gate, which is met by 46 ns for setup and 0.6 ns for hold. No RTL change was needed.

## Measurement

The routing figure is the detailed router's count of violations in `5_2_route.json`. The slacks come from OpenSTA in `openroad`, one session for each corner with only that corner's Liberty loaded. Each session reads `6_final.odb`, the project's SDC as written (so its derates apply), propagated clocks and the flow's final extraction `6_final.spef`. The worst setup and hold slack over the two corners are printed. The setup figure includes latch, clock-gating and recovery checks, and the hold figure includes removal checks.

Note that the platform has a single OpenRCX rule set, so both corners are timed with the same typical parasitics. The flow's own final report, which loads both corners in one session, agreed with these figures within 2 ps.

## Results

Run of 22 December 2026 in `build/flow`, from the RTL then in the working tree (Git blob `59bf049` of `rtl/lanca_ctrl.sv`, which passed the logic bench with 0 failures). The same figures came from `signoff sim signoff/lanca.toml flow`.

| Figure | slow | fast | Reported |
|---|---|---|---|
| Route violations | | | 0 |
| Setup slack (ns) | 28.992 | 29.182 | 28.992 |
| Hold slack (ns) | 0.686 | 0.211 | 0.211 |

The worst setup path runs from `rst_n` to the D input of the gate's latch, measured to the latch's opening edge. The worst hold path is the comparator synchroniser (`comp_meta` to `comp_sync`) at the fast corner.

| Cells | Count |
|---|---|
| After synthesis | 1,212 (10,365 um²) |
| Placed, without fill | 1,578 |
| Flip-flops | 140 |
| Latches | 1 |
| Tap cells | 280 |
| Clock buffers and inverters | 43 |

The run took 3 minutes on 8 cores, of which detailed routing took about 2. Under `signoff sim` the bench is given one core, and the same run took about 6 minutes.

## Open points

- `rst_n` releases the registers without a synchroniser. Its recovery and removal checks hold only against the 20% input budget given above.
- `comp` is asynchronous and is timed against the same budget. The two-register synchroniser makes that harmless.
- The kit's integrated gate `sky130_fd_sc_hd__dlclkp_1` could replace the latch and AND. It would give one characterised cell in place of an inferred gating check.
