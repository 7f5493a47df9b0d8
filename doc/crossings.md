# Crossings of the corners

The three signoff corners put slow devices with the low supply and cold, and fast devices with the high supply and hot. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them with `make crossings` (configuration `tests/cases/crossings.toml`, which adds these corners to `signoff/lanca.toml`). This is outside CI.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.9 V | 0 C | typical |
| ff_lv_hot | ff | 1.7 V | 70 C | typical |
| ss_rc_low | ss | 1.7 V | 0 C | low |
| ff_rc_high | ff | 1.9 V | 70 C | high |

## Results

The run was made on 23 December 2026 from the tree of commit "Crossings run each bench in its own folder, review table", with the four drawn cells simulated from their extraction and the other cells from their schematics. The droop bench draws its 8 mismatch samples at each corner.

| Row (limit) | ss_hv_cold | ff_lv_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| settling (1 mV) | 0.033 | 0.121 | 0.056 | 0.062 |
| droop (2 mV/s) | **80.75** (7 of 8 samples over) | 0.077 | **79.62** (5 of 8 over) | 0.062 |
| control_amp_stability (45 deg) | 53.0 | 49.4 | 48.8 | 47.6 |
| keeper_stability (45 deg) | 92.8 | 92.1 | 93.0 | 92.0 |
| conveyor_stability (45 deg) | 57.8 | 57.1 | 58.4 | 56.6 |
| integrator_stability (45 deg) | 72.6 | 67.8 | 70.1 | 73.8 |
| mirror_linearity (0.1 %) | 0.0024 | 0.0341 | 0.0031 | 0.0345 |
| noise_hold (400 pA) | 374.6 | 334.1 | 370.3 | 351.8 |
| bias_startup (100 us) | 0.96 with a 1 us ramp, 87.3 with 1 ms (first run: 300.1) | 0.41 | 9.2 | 0.85 with a 1 us ramp, 84.9 with 1 ms (first run: not settled) |
| conversion (2 counts) | 2 (code 34) | 0 | 0 | **4** (code 28) |
| model_agreement (2 counts) | 2 | 0 | 0 | **4** (model 32) |

## What missed

- **Droop at slow and cold.** At both slow, cold crossings several mismatch samples droop at about 80 mV/s, forty times the limit, while the fast, hot corners give under 0.1 mV/s. Leakage falls with temperature, so this is not junction leakage; the held node is being pulled by something that only a slow, cold part shows (the keeper's offset on the middle node, or a sampled bias of the control amplifier, are the first suspects). The droop row is judged at fast_hot only, so the signoff corners do not see it. It is not traced yet.
- **Bias start-up at 1.9 V with slow devices or high resistors.** With a 1 us supply ramp the constant-gm generator took 300 us at ss_hv_cold and had not settled at the end of the record at ff_rc_high. The currents were settled, but the diode loads of the bench rang from one time point to the next under trapezoidal integration, and the settling check saw that as a current outside its band (doc/failures/offset-trim-range.md). With gear integration both corners settle within 1 us of the ramp. With a 1 ms ramp they take 87 and 85 us, because the generator's current still follows the supply over the last part of the ramp (its output is 0.88 uA at slow_cold and 1.20 uA at ss_hv_cold, both slow and cold). That is met, with little margin, and it stays a row of our own. The start-up runs were repeated on 23 December 2026 after the bias generator's two outputs for the sink and pedestal were enlarged.
- **Conversion with fast devices and high resistors.** The code reads 28 instead of 32 at ff_rc_high, 4 counts low, and the model (from the same corner's block runs) reads 32, so the error sits in a part that the model does not carry. Not traced yet.

All three stay open in `signoff/pending` until they are traced and mended, and each will then keep its case as a row of our own.
