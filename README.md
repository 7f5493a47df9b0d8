LANCA
=====

LANCA is a chronoamperometric readout channel for an implantable aptamer drug-monitoring chip, built in SKY130 with 1.8 V devices only. Every 100 ms it steps the potential of an electrochemical cell by 200 mV, settles it, samples the setpoint onto a hold capacitor and then digitises the working-electrode current 24 times with a dual-slope ADC. The sample-and-hold of the cell potential is what sets it apart: once the setpoint is held, the control amplifier drops to a low-noise hold bias, so its bandwidth (and the noise current it drives into the 100 nF double layer) is limited while the conversions run.

```
 V1 ─┐  lanca_holdpath                                  lanca_ctrlamp
     ├─ select ─ Sa ─ m ─ Sb ─┬─ vhold ───────────────┤+ ╲
 V2 ─┘               │        │                       │   ├──┬──── RE ───┐
                     Sc     Chold 50 pF               ┌┤− ╱   │           │ Rs 100 Ω
                     │        │ (to WE)               └───────┘          CDL 100 nF ∥ redox
                  keeper ◄── vhold                                       │ (bench electrode)
                              │                                          │
  bypass: WE ── wdump ◄── dump follower, 250 uA step sink ◄─┐            │
                                               lanca_conveyor (RGC) ◄── WE
                              lanca_trim ────► │
                                               lanca_mirror 1:1 or 4:1
                                               │         lanca_vcm ── vcm, dump
          iref ── lanca_reference ±Iref ──────►├── lanca_integrator (200 pF) ── lanca_comparator ── lanca_ctrl
```

The analog blocks are xschem leaf cells in `cells/`, with SPICE above them in `spice/`. The controller `lanca_ctrl` (`rtl/lanca_ctrl.sv`) sequences the cycle, runs the conversions and holds the trim code, and in transistor benches it runs inside ngspice through d_cosim and Icarus, driving the analog controls through kit buffers at transistor level.

## Control amplifier

The control amplifier is a two-stage amplifier with a class-AB output and step, hold and idle bias. No Miller capacitor is placed where the cell loads it: with 10 to 100 nF of double layer on the output a Miller capacitor would leave two low poles, so the cell itself is the dominant pole in every bias and the first stage keeps a modest gain, with its pole far above the loop's crossing. With the electrode open a 40 pF MIM capacitor on the output sets the pole (`doc/failures/lanca_ctrlamp-compensation.md`). Its LVT input pair runs at 178 uA of tail in hold, and the tail and cascode bias gates are sampled when hold starts, so that the bias noise does not reach the held node through the pair's gate capacitance.

## Operating cycle

| Phase | Time from the step | Control amplifier | Hold path | Conveyor and ADC |
|---|---|---|---|---|
| step | 0 to 250 us | step bias | tracks V1 or V2, bypass closed | dump follower and 250 uA step sink hold WE |
| sink off | 250 to 550 us | step bias | tracks, bypass closed | step sink off |
| settle | 550 to 800 us | hold bias | holds from 700 us, bypass closed | as above |
| release | 800 us | hold bias | holds, bypass opens | regulated cascode alone holds WE |
| convert | from 1.1 ms, 24 frames of 412.5 us | hold bias | holds, keeper on | 24 conversions |
| idle | to 100 ms | idle bias | tracks the last setpoint again, bypass closed | ADC off, clock gated to clk/256 |

A conversion frame is 2112 counts of the 5.12 MHz clock: 16 counts of integrator reset, 1024 counts of integration (64 in the short mode), 16 counts for the sign decision and at most 1056 counts of deintegration. The code is 11-bit two's complement with full scale at Iref, clamped at ±1023 with `over_range`.

## Start-up calibration

With `cal` set at reset and the electrode open, the controller calibrates both ranges before the cycle starts. The trim search runs on the 0.5 uA range: six binary decisions and a comparison with the two neighbouring codes, each averaging 16 full conversions. The code found stays in place on both ranges, because the 4:1 mirror multiplies every offset behind it by four on the 2 uA range and no single code can null both. The controller then switches to the 2 uA range, drops four conversions, averages the next 64, and keeps the mean in quarter counts. That mean is subtracted from every code of the 2 uA range before the clamp (scaled by 1/16 in the short mode). The whole calibration takes 212 frames, about 87 ms.

## Results

Figures from the CI run of `.ci/run` on a clean clone on 24 December 2026 (commit "Idle-step bench holds reset for 20 ms; crossings, curves and figures of this tree"). `signoff run` ended SIGNOFF PASS on every configuration: for `signoff/lanca.toml` every row met and the 4 faults caught, and the four drawn cells each pass in their own configuration. The conveyor, mirror, hold path and keeper are simulated from their extracted layout (capacitance only, parallel fingers merged), and every other cell from its schematic with estimated wire loads, which signoff labels "on the schematic". Rows from the model use parameters from block runs at the same corner. The datasheet (`doc/datasheet.md`) gives the same figures with their netlists and curves.

| Row | Limit | Worst figure | Corner | Bench | Status |
|---|---|---|---|---|---|
| noise_hold (.noise estimate of the hold state) | 400 pA | 318.8 pA | fast_hot | noise | met (stretch 250 pA missed) |
| settling | 1 mV at 500 us | 0.431 mV | tt, 8 samples | settle | met |
| settling_corners (our own row) | 1 mV at 500 us | 0.569 mV | fast_hot, 8 samples | settle | met |
| droop | 2 mV/s | 0.1884 mV/s | fast_hot, 8 samples | droop | met |
| mirror_linearity | 0.1% | 0.064% | tt, 8 samples | mirror | met |
| mirror_linearity_corners (our own row) | 0.1% | 0.076% | slow_cold, 8 samples | mirror | met |
| offset_residual | 1.5 nA | 1.017 nA (0.5 uA range within 0.53 nA) | tt, 12 samples | offset (model) | met |
| offset_before_trim (reported) | | 55.3 nA (0.5 uA range within 23.6 nA) | fast_hot, 12 samples | offset (model) | printed |
| dynamic_range | 60 dB | 63.6 dB | fast_hot | dynrange (model) | met |
| power | 130 uW | 125.3 uW | tt | power | met |
| conversion | 2 counts | 0 (code 32) | every corner | convert | met |
| range_2ua (our own row) | 2 counts | 0 (code 48) | every corner | convert_2ua | met |
| cycle | 2 counts | 0 (code 32) | tt | cycle | met |
| idle_step (our own row) | 2 mV | 0.39 mV | fast_hot | idle_step | met |
| idle_move (reported) | | -0.54 mV | fast_hot | idle_step | printed |
| model_agreement | 2 counts | 0 | every corner | convert (model) | met |
| control_amp_stability | 45 deg | 54.9 deg | fast_hot | ctrl_loop | met |
| conveyor_stability | 45 deg | 57.2 deg | fast_hot | conveyor_loop | met |
| keeper_stability | 45 deg | 92.3 deg | fast_hot | keeper_loop | met |
| integrator_stability | 45 deg | 60.7 deg | fast_hot | integrator_loop | met |
| bias_startup | 100 us | 10.3 us | slow_cold, 1 ms ramp | startup | met |
| bias_startup_high_supply (our own row) | 100 us | 9.9 us | slow_cold at 1.9 V, 1 ms ramp | startup | met |
| bias_ring, bias_ring_high_supply (our own rows) | 0.2 | 0 | every corner, slow_cold at 1.9 V | bias_kick | met |
| droop_slow_cold (our own row) | 2 mV/s | 0.00005 mV/s | slow_cold, 8 samples | droop | met |
| t0_spread (reported) | | 0.45% | tt | records (model) | printed |
| logic_bench, logic_reset | 0 | 0 | | logic (Icarus, RTL with the model) | met |
| flow_routing | 0 | 0 | | flow (routed netlist) | met |
| flow_setup, flow_hold | 0 ns | 28.60 ns, 0.219 ns | slow, fast | flow (routed netlist) | met |

The locked settling and mirror_linearity rows draw their mismatch samples at tt, and our own rows hold the same limits with 8 samples at slow_cold and fast_hot. The idle_step bench drives the whole channel with the controls that `lanca_ctrl` gives through a cycle of conversions and 20 ms of idle, taken from a trace of the RTL inside the model, and measures the next step from the cell potential just before it to 3 ms after it. The hold loop crosses at 1618, 1855 and 1806 Hz at tt, slow_cold and fast_hot with 100 nF, and the stray on vhold is 4.9 to 7.2% of Chold (ctrl_loop, same run). The hold path's own stretch row, the sample pedestal, reads 16.2 uV at fast_hot against 15 uV. The crossings of the corners, outside CI, are in `doc/crossings.md`. Every case found there is mended, and three of them are kept as rows of our own.

## Tools

The project needs the sky130A PDK in `$PDK_ROOT`, ngspice 45 built with d_cosim and KLU, xschem, Magic, Netgen, KLayout (for the pictures), Icarus Verilog (with its VPI library for d_cosim), Yosys, the OpenROAD flow in `$FLOW_HOME`, Python 3 with numpy and pytest (and matplotlib for the datasheet's curves), and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of `signoff/lanca.limits.toml` (an exact copy of the locked limits) through the benches named in `signoff/lanca.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make` | Netlists the cells, compiles the controller for co-simulation and runs the whole-channel short conversion of 0.25 uA at the typical corner, printing its code |
| `make test` | What CI runs: the script tests, the controller bench in Icarus and `signoff run` on every configuration in `signoff/`, then each configuration's verdict with every failed check and item, and the pending list |
| `signoff sim signoff/lanca.toml BENCH --corner tt` | One bench at one corner while designing |
| `make plots` | Runs the benches behind the datasheet's curves at one corner each and draws `doc/img/*.png` |
| `make pictures` | Pictures of the drawn cells from their GDS |
| `make crossings` | Each block's shortest bench at the crossings of the corners (`doc/crossings.md`), outside CI |

## Continuous integration

`.ci/run` installs what the project uses and calls `make test`, whose log ends with each configuration's verdict and every failed check and item. The run of 24 December 2026 on 8 cores took 3210 s (54 minutes) and 165 CPU minutes (user time), over the 150 CPU minutes we aim at, so that a machine with 2 cores stays within two hours. The cycle bench sets the wall time: it took 40 minutes at tt in that run (39 to 48 minutes over our runs), over the 30 minutes we aimed at, and `doc/failures/cycle-bench-cpu.md` records the attempts to shorten it. The power bench takes about 12 minutes and up to 6 GB, most of it in the controller's transistor netlist, the model's offset bench runs 36 times (12 samples at each corner) and once more for the trim fault, the droop bench runs 8 samples at fast_hot and 8 at slow_cold, and the settle and mirror benches 8 samples at each corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells, xschem schematics and symbols |
| `spice/` | `lanca_adc.spice` and `lanca_channel.spice`, the levels above the cells |
| `layout/` | Magic scripts of the drawn cells and the drawing helpers they share (`drawing.tcl`) |
| `model/` | Real-number model of the channel around the controller RTL, and its bench |
| `rtl/` | The controller and its co-simulation wrapper |
| `benches/` | ngspice benches, one per figure family |
| `scripts/` | Measurements that turn simulations into figures, the logic bench and the controller flow |
| `tests/` | Tests of the measurement scripts, the controller bench and planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, notes on design failures, the controller flow |
