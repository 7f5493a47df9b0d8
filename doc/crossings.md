# Crossings of the corners

The three signoff corners put slow devices with the low supply and cold, and fast devices with the high supply and hot. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them with `make crossings` (configuration `tests/cases/crossings.toml`, which adds these corners to `signoff/lanca.toml`). This is outside CI.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.9 V | 0 C | typical |
| ff_lv_hot | ff | 1.7 V | 70 C | typical |
| ss_rc_low | ss | 1.7 V | 0 C | low |
| ff_rc_high | ff | 1.9 V | 70 C | high |

## Results

The last run was made on 24 December 2026 with `make crossings` from the tree of commit "Own rows hold settling and mirror linearity with mismatch at slow_cold and fast_hot", with the four drawn cells simulated from their extraction and the other cells from their schematics. The settle, mirror and droop benches draw their 8 mismatch samples at each corner. Every row was run in it. The idle_step bench was run again at all four crossings after its change described below, and its column gives that run. The first run of all, from the tree of commit "Crossings run each bench in its own folder, review table", found the first three cases under "What missed", and its figures are given in brackets where a case changed them.

| Row (limit) | ss_hv_cold | ff_lv_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| settling (1 mV) | 0.411 | 0.505 | 0.363 | 0.524 |
| droop (2 mV/s) | 0.000069 (first run **80.75**, 7 of 8 samples over) | 0.182 | 0.00012 (first run **79.62**, 5 of 8 over) | 0.145 |
| control_amp_stability (45 deg) | 57.1 | 52.9 | 47.3 | 49.0 |
| keeper_stability (45 deg) | 92.8 | 92.1 | 93.0 | 92.0 |
| conveyor_stability (45 deg) | 58.5 | 57.7 | 59.2 | 57.2 |
| integrator_stability (45 deg) | 72.6 | 67.8 | 70.1 | 73.8 |
| mirror_linearity (0.1 %) | 0.0797 | 0.0528 | 0.0764 | 0.0515 |
| noise_hold (400 pA) | 283.8 | 295.3 | 335.0 | 277.1 |
| bias_startup (100 us), 1 us and 1 ms ramps | 1.61 and 8.9 (first run 300.1 with 1 us) | 1.64 and 0 | 1.55 and 9.3 | 1.69 and 0 (first run not settled with 1 us) |
| bias_ring (0.2) | 0 | 0 | 0 | 0 |
| conversion (2 counts) | 0, code 32 (first run 34) | 0 | 0 | 0, code 32 (first run **28**) |
| model_agreement (2 counts) | 0, model 32 (first run 2) | 0 | 0 | 0, model 32 (first run **4**) |
| idle_step (2 mV) | 0.007 | 0.349 | 0.074 | 0.300 |
| idle_move (reported, mV) | -0.14 (**127.1** before the longer reset) | -0.52 | -0.17 (**133.9** before the longer reset) | -0.49 |

Every row is met at every crossing. The tightest is the control loop's phase margin with 10 nF of double layer at ss_rc_low, 47.3 deg.

## What missed

- **Droop at slow and cold (mended).** At both slow, cold crossings several mismatch samples drooped at about 80 mV/s. The droop bench held the control amplifier at hold bias from the operating point on, so the solver alone set its sampled tail gate. In every sample whose operating point needed ngspice's transient fallback, the tail gate was left near 0 V, and the cut-off input pair coupled the drifting tail onto vhold. The signoff corner slow_cold showed it too (2 of 8 samples, worst 70.09 mV/s), but the droop row is judged at fast_hot only. The bench now enters hold bias from step bias, as the controller does. That showed a real droop of up to 2.2 mV/s at fast_hot, because the cascode gate's sample is pulled 65 mV low at the hold edge and then leaks back. A 5 pF capacitor on that gate now holds it. After both changes the worst sample is 0.19 mV/s at fast_hot and 0.00012 mV/s at the slow, cold crossings. The capacitor costs about 10 pA of noise at each signoff corner. With it, noise_hold at ss_hv_cold read 381.7 pA on the earlier bias generator and reads 286.7 pA in the last run, where the generator's current there is 1.04 uA instead of 1.2 uA. The failure note "Control amplifier: droop from the sampled gates" has the runs.
- **Bias start-up at 1.9 V with slow devices or high resistors.** With a 1 us supply ramp the constant-gm generator took 300 us at ss_hv_cold and had not settled at the end of the record at ff_rc_high. This was put down to the diode loads of the bench ringing from one time point to the next under trapezoidal integration (doc/failures/offset-trim-range.md), and with gear integration both corners settled within 1 us of the ramp. With a 1 ms ramp they took 87 and 85 us, because the generator's current still followed the supply over the last part of the ramp (1.20 uA at ss_hv_cold). These are the two crossings where the generator's start-up device stayed on, which also explains the current that followed the supply (next item). With MS2 widened they take 1.61 and 1.69 us with a 1 us ramp and 8.9 and 0 us with a 1 ms ramp, and the current at ss_hv_cold is 1.04 uA. The row of our own at slow devices and 1.9 V stays.
- **Conversion with fast devices and high resistors.** The code read 28 instead of 32 at ff_rc_high, and 34 at ss_hv_cold, while the model read 32. At 1.9 V with typical or high resistors the bias generator's start-up device stayed on and closed a second loop, and with the 4/4 bias outputs of that tree the generator oscillated at about 8 MHz. The oscillation shifted the integrator's summing node by 4 mV before the comparator's decision. The model takes its parameters from DC block runs and does not carry such an oscillation. The 16/16 outputs that came later had damped it to a ring, so the tree before this change already read 32 at ff_rc_high, and MS2 is now wide enough that the start-up device is off at every corner that was run (doc/failures/lanca_bias-startup-release.md). Every crossing now reads 32, and the model agrees. The case stays in `make crossings`. The generator's loop now has rows of its own, bias_ring at the signoff corners and bias_ring_high_supply at slow devices and 1.9 V, whose kick testbench reads 0 at every crossing (vgp does not swing back past its level), against 0.44 at ss_hv_cold and 0.43 at ff_rc_high with the old MS2.

- **Idle-step bench started away from V1.** At ss_rc_low, and at ss_hv_cold once RE was also given to the solver, the operating point needed ngspice's transient fallback, which left RE about 255 mV from vhold. The trace then released reset 300 ns later, so the first step started from there and was about 450 mV instead of 200 mV. WE rose by about 0.2 V during it, and the cell sat about 130 mV from its setpoint through the first cycle's conversions. The idle_step row still held (0.43 mV at ss_rc_low), because the idle brought the cell back to the setpoint before the measured step, but idle_move read 133.9 and 127.1 mV. This is the first cycle after power-up without calibration that the datasheet warns of. The trace now holds reset for 20 ms, as the datasheet asks. At ss_rc_low the idle bias then brings the cell to within about 1 mV of its V1 level before the first step, and idle_move reads under 0.6 mV at every corner run.

All four cases are mended. The droop case is kept as the row droop_slow_cold (8 samples at slow_cold), and the start-up case as bias_startup_high_supply.
