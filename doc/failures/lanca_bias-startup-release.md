# Bias generator: start-up branch left on at 1.9 V

The start-up branch of the constant-gm generator pulls ns up through two L = 8 um PMOS devices, and MS1 then draws current out of vgp until the core runs. MS2, driven by vgn, must then hold ns low enough that MS1 is off.

## What was seen

At the crossing ff_rc_high (ff, 1.9 V, 70 C, resistors and capacitors high) the convert testbench read 28 instead of 32 while the model read 32, and ss_hv_cold read 34. Those runs were made before the bias outputs MO2 and MO3 grew from 4/4 to 16/16 (doc/failures/offset-trim-range.md). We repeated the convert testbench at ff_rc_high by hand on both trees, with the integrator output, summing node, comparator, reference currents, trim current, mirror currents and bias nodes saved.

| ff_rc_high, hand runs | MO2, MO3 4/4 | MO2, MO3 16/16 |
|---|---|---|
| code | 28 | 32 |
| deintegration | 29.5 counts | 33.0 counts |
| mirror output during integration | 251.9 nA | 250.2 nA |
| reference during deintegration | 501.9 nA | 501.9 nA |
| vgp, peak to peak after 17 us | 10.2 mV | under 0.1 uV |
| summing node at the trip, against reset | -4.0 mV | -0.2 mV |
| voltage left on Cint at the trip | +1.14 mV | -0.48 mV |

The currents were right. With the 4/4 outputs the generator oscillated at 7.9 MHz. The oscillation started at the integrator's reset release, grew by a factor of 2.7 each microsecond and settled at 10 mV on vgp by 17 us. It reached every bias output (3.9 mV on the integrator's, 6.0 mV on the comparator's), the summing node carried 8 mV of it peak to peak, and the OTA's mean input moved by 4 mV. The comparator therefore tripped with 1.6 mV more on Cint than with the 16/16 outputs, 3.7 counts of charge. At ff_lv_hot the same generator does not ring, which is why that crossing read 32.

The 16/16 outputs added about 5 pF to vgp and turned the oscillation into a ring, which is how the convert testbench came back to 32. Because nothing in that change aimed at the loop, we traced it.

## Cause

A kick test gives the loop's damping: the generator alone with the start-up testbench's diode loads, a 100 nA pulse of 20 ns drawn out of vgp, and the ring of vgp. A hand run of the same kick in the whole channel at ff_rc_high gave the period within 2 % and the damping ratio within 0.01 of the generator alone.

| Corner | 4/4 outputs | 16/16 outputs | 16/16, MS2 40/0.5 |
|---|---|---|---|
| ff_rc_high | -0.012 (grows) | 0.22 | no ring |
| ss_hv_cold | -0.011 (grows) | 0.19 | no ring |
| ss, 1.9 V, 0 C, resistors and capacitors high | -0.039 (grows) | 0.057 | no ring |
| ff, 1.9 V, 0 C, resistors and capacitors high | -0.045 (grows) | 0.053 | not run |
| tt, slow_cold, fast_hot | no ring | no ring | no ring |
| ff_lv_hot, ss_rc_low | no ring | no ring | not run |

The figures are damping ratios of the ring on vgp. Only the 1.9 V corners with typical or high resistors ring, and there the start-up branch is still on.

| Corner | ns | MS1 current | Core current | ns with MS2 40/0.5 | Core current with MS2 40/0.5 |
|---|---|---|---|---|---|
| ff_rc_high | 532 mV | 130 nA | 1.223 uA | 14 mV | 1.009 uA |
| ss_hv_cold | 626 mV | 95 nA | 1.197 uA | 11 mV | 1.037 uA |
| ss, 1.9 V, 0 C, high | 655 mV | 175 nA | 1.191 uA | 13 mV | 0.906 uA |
| tt | 246 mV | 39 pA | 1.0633 uA | 9 mV | 1.0632 uA |
| slow_cold | 83 mV | under 1 pA | 0.8795 uA | 7 mV | 0.8795 uA |
| fast_hot | 156 mV | 50 pA | 1.3593 uA | 10 mV | 1.3592 uA |

At 1.9 V the pull-up gives 1.5 to 1.75 uA, and with typical or high resistors vgn is too low for a 10/0.5 MS2 to sink that in triode. ns then rises to MS1's threshold, and MS1 closes a second path from vgn back to vgp through the slow ns node. That second loop rings, and with the smaller capacitance of the 4/4 outputs on vgp it oscillated. It also raised the core current by 15 to 30 % and made it follow the supply, which is the current that the start-up crossings saw still moving over the last part of a 1 ms ramp.

## Fix

MS2 is now 40/0.5 (eight fingers of 5 um) in place of 10/0.5. ns stays at 7 to 14 mV at every corner that was run, MS1 carries under 3 pA, and none of those corners rings. At tt, slow_cold and fast_hot the core current moves by under 0.01 %, because MS1 was already off there. No capacitor was added to vgp. A 70 by 70 um MIM capacitor from vgp to vdd (about 10 pF) would also have damped the ring (0.45 at the worst corner run), but it would have left the supply-dependent current.

## Results

Runs of 23 December 2026 after the change. The convert testbench simulates the four drawn cells from their extraction and the other cells, the bias generator included, from their schematics. The start-up testbench simulates the bias generator's schematic.

| Testbench | tt | slow_cold | fast_hot | ss_hv_cold | ff_lv_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| convert, code (32 expected) | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| convert, model code | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| startup, 1 us ramp (us) | 1.69 | 1.88 | 1.40 | 1.61 | not run | not run | 1.69 |
| startup, 1 ms ramp (us) | 0 | 10.3 | 0 | 8.9 | not run | not run | 0 |

The row of our own at 1.9 V (bias_startup_high_supply) reads 1.73 and 9.9 us at slow_cold for the two ramps, and 1.61 and 0.5 us at tt. The start-up at ss_hv_cold with a 1 ms ramp went from 87.3 to 8.9 us, and at ff_rc_high from 84.9 to 0.

## What the model and testbenches carry

The model takes its parameters from DC block runs and the comparator's ramp, so it cannot carry an oscillation of the bias, and it should not. The guard belongs with the generator. The start-up testbench does not see an oscillation either, because it integrates with gear at 100 ns steps, which damps a 130 ns period numerically. Note that the first start-up runs that failed at ss_hv_cold (300 us) and ff_rc_high (not settled) came from the tree with 4/4 outputs, at exactly the two crossings where that generator oscillates in the kick test. We did not rerun that tree's start-up testbench, so the trapezoidal ringing recorded for them may have been this oscillation.

The kick test is now the testbench bias_kick, judged by the rows bias_ring at tt, slow_cold and fast_hot and bias_ring_high_supply at slow_cold with 1.9 V. It draws 100 nA for 20 ns out of vgp 1 us after the operating point, integrates trapezoidally at 1 ns steps and reads the largest swing of vgp back past its starting level over its first swing. The limit is 0.2. Note that the first swing also carries the kick's own dip, so with the old MS2 the figure read lower than the ring's own decay per half period (0.43 against about 0.5 at ff_rc_high). Runs of 23 December 2026 on the schematic gave these figures, the second column from a copy of the tree with MS2 put back to 10/0.5.

| Corner | MS2 40/0.5 | MS2 10/0.5 |
|---|---|---|
| tt, slow_cold, fast_hot | 0 | 0 |
| slow_cold at 1.9 V | 0 | 0.71 (damping 0.04, period 190 ns) |
| ss_hv_cold | 0 | 0.44 (damping 0.18, period 244 ns) |
| ff_rc_high | 0 | 0.43 (damping 0.20, period 244 ns) |
| ff_lv_hot, ss_rc_low | 0 | not run |

With MS2 40/0.5 vgp never crosses back after its first swing of 720 to 780 uV at any of these corners. The damping ratios in brackets come from the two lobes after the first swing alone, so they differ a little from the hand runs' fit over more peaks (0.057, 0.19 and 0.22).
