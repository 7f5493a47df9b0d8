# Mirror: offset against the bias sink

The convert testbench converts 0.25 uA on the 0.5 uA range in 64 counts with the trim at its reset code, so every nanoamp of uncalibrated offset behind the cell shows in its code (one count is 7.8 nA). It read 34 at tt and slow_cold and 36 at fast_hot. The integrator ramp of the fast_hot run gave 281 nA against the reference, and dump sat within 1.3 mV of vcm, so the error entered with the current and not at the steering switch.

## Cause

A DC run of the conveyor and the mirror on the 0.5 uA range, with the cell current at zero, showed two sources.

- The conveyor's bias sink has its drains at WE (0.35 to 0.44 V) while its own diode sits at 0.72 to 0.79 V, so it gives about 1.2 % less than its diode. The pedestal that cancels it had its drains at vcm (0.85 V) and gave slightly more than its diode. This left 15 to 17 nA at the mirror output at every corner, about two counts.
- On the 0.5 uA range the three range-1 input units were switched off only at their cascode gates. At fast_hot those LVT cascodes leaked 9 nA into min with Vsg = 0. M1 drew that current past the input unit, so the copy fell short by the same amount, about one more count.

## Fix

- The range-1 units are now switched at their gates too (Msw_gr and Moff_gr put them at vdd on range 0), so each leakage path has two off devices in series.
- The pedestal is cascoded (Mpc). Its gate comes from a stack of an LVT diode matched to Mpc and one unit of the conveyor's auxiliary device (40/5) at 1 uA, fed by a copy of the cascode bias. The pedestal drains then sit one auxiliary Vgs above ground, within 12 mV of WE at every corner and on both ranges, so the pedestal sees the same drain voltage as the sink it cancels.

The stack assumes the auxiliary device's current density, about 1.2 uA per unit. If the conveyor's auxiliary bias changes, Mpl must follow it. The extra branch draws 1 uA while the ADC is enabled.

## Results

Mirror output offset at zero cell current, hand runs of the DC testbench with 1 uA bench bias sources.

| Range | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.5 uA, before (nA) | 15.0 | 14.8 | 24.8 |
| 0.5 uA, after (nA) | 0.2 | -0.1 | 1.3 |
| 2 uA, after (nA at the mirror output) | 0.5 | 0.3 | 0.5 |

Whole-channel testbenches on the schematic:

| Testbench | Figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| convert, 0.25 uA on the 0.5 uA range | code (32 expected) | 32 | 32 | 32 |
| convert_2ua, 1.5 uA on the 2 uA range | code (48 expected) | 48 | 48 | 48 |
