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

## Operating cycle

| Phase | Time from the step | Control amplifier | Hold path | Conveyor and ADC |
|---|---|---|---|---|
| step | 0 to 250 us | step bias | tracks V1 or V2, bypass closed | dump follower and 250 uA step sink hold WE |
| sink off | 250 to 550 us | step bias | tracks, bypass closed | step sink off |
| settle | 550 to 800 us | hold bias | holds from 700 us, bypass closed | as above |
| release | 800 us | hold bias | holds, bypass opens | regulated cascode alone holds WE |
| convert | from 1.1 ms, 24 frames of 412.5 us | hold bias | holds, keeper on | 24 conversions |
| idle | to 100 ms | idle bias | holds, bypass closed | ADC off, clock gated to clk/256 |

A conversion frame is 2112 counts of the 5.12 MHz clock: 16 counts of integrator reset, 1024 counts of integration (64 in the short mode), 16 counts for the sign decision and at most 1056 counts of deintegration. The code is 11-bit two's complement with full scale at Iref, clamped at ±1023 with `over_range`.

## Results

Figures from `signoff run signoff/lanca.toml` in CI (see "Continuous integration" below). Every figure comes from the schematic netlists (xschem, with estimated wire loads); no block is drawn or extracted yet. Rows that are not met are listed in `signoff/pending` with their best figure.

RESULTS_TABLE

## Tools

The project needs the sky130A PDK in `$PDK_ROOT`, ngspice 45 built with d_cosim and KLU, xschem, Icarus Verilog (with its VPI library for d_cosim), Yosys, the OpenROAD flow in `$FLOW_HOME`, Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of `signoff/lanca.limits.toml` (an exact copy of the locked limits) through the benches named in `signoff/lanca.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make` | Netlists the cells, compiles the controller for co-simulation and runs the whole-channel short conversion of 0.25 uA at the typical corner, printing its code |
| `make test` | What CI runs: the script tests, the controller bench in Icarus and `signoff run` on every configuration in `signoff/`, then the pending list |
| `signoff sim signoff/lanca.toml BENCH --corner tt` | One bench at one corner while designing |

## Continuous integration

`.ci/run` installs what the project uses and calls `make test`. CI_TIME_LINE

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells, xschem schematics and symbols |
| `spice/` | `lanca_adc.spice` and `lanca_channel.spice`, the levels above the cells |
| `rtl/` | The controller and its co-simulation wrapper |
| `benches/` | ngspice benches, one per figure family |
| `scripts/` | Measurements that turn simulations into figures, the logic bench and the controller flow |
| `tests/` | Tests of the measurement scripts, the controller bench and planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, notes on design failures, the controller flow |
