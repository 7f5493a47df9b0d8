# LANCA datasheet

LANCA is a chronoamperometric readout channel for an implantable aptamer drug-monitoring chip, in SKY130 with 1.8 V devices only. Every 100 ms it steps the potential of an electrochemical cell by 200 mV, settles it, samples the setpoint onto a hold capacitor and digitises the working-electrode current 24 times with a dual-slope ADC. Once the setpoint is held, the control amplifier drops to a low-noise hold bias, so the noise current that it drives into the 100 nF double layer stays small while the conversions run.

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

The channel is the SPICE subcircuit `lanca_channel` (analog blocks, control buffers, clock and comparator buffers) together with the controller `lanca_ctrl`, which is synthesised from SystemVerilog.

## Pins

Analog and supply pins of `lanca_channel`:

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 to 70 C |
| re | out | reference electrode, driven by the control amplifier |
| we | in | working electrode, held by the regulated-cascode conveyor |
| v1, v2 | in | the two cell setpoints (0.65 and 0.85 V in every bench) |
| iref | in | 0.5 uA deintegration reference; the trim array takes its unit from it |
| clkpad, clk | in, out | 10.24 MHz clock through a kit buffer, to the controller |
| comp_out | out | comparator decision through a kit buffer, to the controller |
| c_* | in | the controller's analog controls (below), each through a kit buffer |

Controller ports:

| Port | Direction | Function |
|---|---|---|
| clk | in | 10.24 MHz clock, divided by two inside |
| rst_n | in | asynchronous reset, low |
| entry[1:0] | in | sampled at reset release: 0 start-up (calibration if cal, then the cycle), 1 convert with the hold path holding, 2 idle, 3 step |
| run | in | run the 100 ms cycle |
| cal | in | calibrate both ranges after reset |
| short_conv | in | 64-count conversions |
| range | in | 0 for the 0.5 uA range, 1 for 2 uA, taken in idle |
| comp | in | comparator output |
| code[10:0], code_valid, over_range | out | last conversion, offset-corrected on the range in use, 11-bit two's complement |
| trim[5:0], cal_done | out | trim code in use (reset value 32), calibration finished |
| sel, track, byp, keep, amp_step, amp_hold, conv_step, rng, inten, rst_int, ref_pos, ref_neg, adc_en, bias_en | out | analog controls, active high |

## Operation

One cycle lasts 100 ms and alternates its step direction. Times are counted in the 5.12 MHz divided clock.

| Phase | Time from the step | Control amplifier | Hold path | Conveyor and ADC |
|---|---|---|---|---|
| step | 0 to 250 us | step bias | tracks V1 or V2, bypass closed | dump follower and 250 uA step sink hold WE |
| sink off | 250 to 550 us | step bias | tracks, bypass closed | step sink off |
| settle | 550 to 800 us | hold bias | holds from 700 us, bypass closed | as above |
| release | 800 us | hold bias | holds, bypass opens | regulated cascode alone holds WE |
| convert | from 1.1 ms, 24 frames of 412.5 us | hold bias | holds, keeper on | 24 conversions |
| idle | to 100 ms | idle bias | tracks the last setpoint again, bypass closed | ADC off, clock gated to clk/256 |

A conversion frame is 2112 counts: 16 counts of integrator reset, 1024 counts of integration (64 in the short mode), 16 counts for the sign decision and at most 1056 counts of deintegration with the opposite reference. Full scale is Iref at the ADC, so one count of a full conversion is 0.49 nA on the 0.5 uA range and 1.95 nA on the 2 uA range. The code is clamped at ±1023 with `over_range` set. A range change requested during the cycle takes effect in the next idle. V1 and V2 must stay at their setpoints through the idle, because the hold path tracks the last one there.

With `cal` set at reset and the electrode open, the controller calibrates both ranges before the cycle starts. The trim search runs on the 0.5 uA range with six binary decisions and a comparison with the two neighbouring codes, each averaging 16 full conversions. The trim array adds 1 nA a step into WE against a fixed sink of about 33 nA. The code found stays in place on both ranges. The controller then averages 64 zero-input conversions on the 2 uA range, keeps the mean in quarter counts and subtracts it from every code of that range. The calibration takes about 87 ms.

Without `cal`, the cycle starts as soon as `rst_n` is released, while the idle bias is still bringing the cell to V1 after power-up. Keep `rst_n` low until the cell has reached V1, or discard the first cycle.

## Performance

The figures below come from the CI run of `.ci/run` on a clean clone on 24 December 2026, which ended SIGNOFF PASS on every configuration in 3210 s. Each row is judged at tt, slow_cold and fast_hot unless the corner column says otherwise, and the worst corner is given. "Extracted" means that the conveyor, mirror, hold path and keeper were simulated from their extracted layout (capacitance only, parallel fingers merged) wherever the bench contains them, and the other cells from their schematics with estimated wire loads. Model rows run the real-number model with parameters from block runs at the same corner and sample.

| Row | Limit | Worst figure | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| noise_hold | 400 pA | 318.8 pA (278.0 at slow_cold) | fast_hot | noise | extracted, .noise estimate of the hold state |
| settling | 1 mV at 500 us | 0.361 mV (step up), 0.431 mV (step down) | tt, 8 samples | settle | extracted, with mismatch |
| settling_corners (our own) | 1 mV at 500 us | 0.569 mV | slow_cold and fast_hot, 8 samples each | settle | extracted, with mismatch |
| droop | 2 mV/s | 0.1884 mV/s | fast_hot, 8 samples | droop | extracted, with mismatch |
| mirror_linearity | 0.1 % | 0.064 % | tt, 8 samples | mirror | extracted mirror and conveyor, with mismatch |
| mirror_linearity_corners (our own) | 0.1 % | 0.076 % | slow_cold and fast_hot, 8 samples each | mirror | extracted mirror and conveyor, with mismatch |
| offset_residual | 1.5 nA | 0.53 nA on the 0.5 uA range, 1.017 nA on the 2 uA range (tt) | 12 samples a corner | offset | model |
| offset_before_trim (reported) | none | 23.6 nA on the 0.5 uA range, 55.3 nA on the 2 uA range (fast_hot) | 12 samples a corner | offset | model |
| dynamic_range | 60 dB | 63.6 dB | fast_hot | dynrange | model |
| power | 130 uW | 125.3 uW | tt | power | extracted, controller from its synthesised netlist |
| conversion | 2 counts | 0 (code 32 at every corner) | all | convert | extracted, whole channel with the controller |
| range_2ua (our own) | 2 counts | 0 (code 48 at every corner) | all | convert_2ua | extracted, whole channel with the controller |
| cycle | 2 counts | 0 (code 32) | tt | cycle | extracted, whole channel with the controller |
| idle_step (our own) | 2 mV | 0.39 mV (0.10 at tt, 0.03 at slow_cold) | fast_hot | idle_step | extracted, whole channel with the controller's traced controls |
| idle_move (reported) | none | -0.54 mV (-0.26 at tt, -0.12 at slow_cold) | fast_hot | idle_step | extracted, whole channel with the controller's traced controls |
| model_agreement | 2 counts | 0 (model 32 at every corner) | all | convert | model against the extracted channel |
| control_amp_stability | 45 deg | 54.9 deg | fast_hot | ctrl_loop | extracted |
| conveyor_stability | 45 deg | 57.2 deg | fast_hot | conveyor_loop | extracted conveyor and mirror |
| keeper_stability | 45 deg | 92.3 deg | fast_hot | keeper_loop | extracted keeper and hold path |
| integrator_stability | 45 deg | 60.7 deg | fast_hot | integrator_loop | schematic |
| bias_startup | 100 us | 10.3 us | slow_cold, 1 ms ramp | startup | schematic |
| bias_startup_high_supply (our own) | 100 us | 9.9 us | slow_cold at 1.9 V, 1 ms ramp | startup | schematic |
| bias_ring, bias_ring_high_supply (our own) | 0.2 | 0 (no swing back) | all, and slow_cold at 1.9 V | bias_kick | schematic |
| droop_slow_cold (our own) | 2 mV/s | 0.00005 mV/s | slow_cold, 8 samples | droop | extracted, with mismatch |
| t0_spread (reported) | none | 0.45 % | tt | records | model |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | logic | controller RTL in Icarus, with the model |
| flow_routing | 0 | 0 violations | | flow | routed controller |
| flow_setup, flow_hold | 0 ns | 28.60 ns, 0.219 ns | slow and fast, 5 % derate | flow | routed controller |

The planted faults were caught in the same run: an integrator Miller capacitor drawn a hundred times too small (integrator_stability, -39.8 deg), the stored offset of the 2 uA range added instead of subtracted in the controller (logic_bench, 6 failures), a trim bit of the wrong weight (conversion, 7 counts, and offset_residual, 11.6 nA) and a missing via on the keeper's output capacitor (LVS of the keeper).

The hold loop crosses at 1618, 1855 and 1806 Hz at tt, slow_cold and fast_hot with 100 nF, and the stray on vhold is 6.2, 4.9 and 7.2 % of Chold (ctrl_loop, same run). In the cycle bench WE moved 0.29 mV when the step sink turned off. The idle_step bench runs a cycle of 24 full conversions, 20 ms of idle and the next 200 mV step, and measures the step from the cell potential just before it to 3 ms after it.

### Rows not met

| Row | Limit | Best figure | Reason |
|---|---|---|---|
| noise_hold_stretch | 250 pA | 278.0 pA at slow_cold, 318.8 pA at fast_hot | The control amplifier gives about 200 pA of it, and the conveyor, mirror and bias generator 100 to 145 pA each (tt). The amplifier's input pair sits at 6 nV/rtHz at 2 kHz against the 5 nV/rtHz of the plan, which would take about 260 uA of tail and 15 uW, while the power row leaves 4.7 uW. |
| sample_pedestal (hold path, our own stretch row) | 15 uV | 16.2 uV at fast_hot | Most of the step comes from the tri-switch itself and the edge that drives it. The wiring coupling was cut to 0.047 fF, and no other placement of the kit's switch device was tried. |

No binding row is open. The crossings of the corners (slow devices at 1.9 V, fast devices at 1.7 V, and the resistor and capacitor corners) are run outside CI with `make crossings`. Four cases found there were traced and mended. Three are kept as rows of our own (bias_startup_high_supply, bias_ring_high_supply, droop_slow_cold), and the fourth changed the start of the idle_step bench.

## Curves

Each curve names the run that made it. They come from `make plots`, which runs the benches below through `signoff sim` at one corner and draws them with `scripts/datasheet_plots.py`.

![Step settling](img/settle.png)

The cell potential after a 200 mV step in each direction, from its value 3 ms later, with the 1 mV band of the settling row and its 500 us mark. The step sink turns off at 250 us, the bias changes at 550 us and the bypass opens at 800 us.

![Noise](img/noise.png)

Input-referred current noise of the hold state on the 0.5 uA range with the 100 nF cell, and the sinc-squared weight of the 200 us window. It is a .noise estimate of a clocked circuit.

![Code against input current](img/transfer.png)

Full 1024-count conversions of a steady input in the model, with the trim at its reset code and no noise draw.

![Droop](img/droop.png)

The held setpoint (vhold against WE) over 50 ms of hold with no clock. The point-to-point ringing of about a microvolt is the simulator's trapezoidal integration, and the slope is read from a straight-line fit.

![Mirror transfer](img/mirror.png)

Mirror output against cell current on the 2 uA range, and the distance from the best-fit line, referred to the input.

## Drawn cells

The conveyor, mirror, hold path and keeper are drawn in Magic with the PDK's device generators by `layout/lanca_*.tcl`, which share the helpers in `layout/drawing.tcl`. They pass DRC and LVS in their own configurations and are simulated from their extracted netlists.

| Cell | Width | Height | Area |
|---|---|---|---|
| lanca_conveyor | 235.2 um | 231.7 um | 54 504 um² |
| lanca_holdpath | 219.5 um | 171.1 um | 37 555 um² |
| lanca_mirror | 413.6 um | 102.7 um | 42 480 um² |
| lanca_keeper | 122.3 um | 45.4 um | 5 551 um² |

![Conveyor layout](img/lanca_conveyor.png)
![Hold path layout](img/lanca_holdpath.png)
![Mirror layout](img/lanca_mirror.png)
![Keeper layout](img/lanca_keeper.png)
