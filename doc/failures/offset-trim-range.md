# Offset before trim beyond the trim range

The offset bench runs the start-up calibration in the model with parameters from mismatch runs of the conveyor, trim, mirror, vcm, integrator, reference and comparator (12 samples at each corner). On the 0.5 uA range the trim search cannot null the offset of every sample, so offset_residual misses by far. On the 2 uA range the averaged correction holds every sample.

| Corner | Offset before trim, 0.5 uA range | Residual, 0.5 uA range, worst | Samples over 1.5 nA | Residual, 2 uA range, worst |
|---|---|---|---|---|
| tt | -39.4 to +64.8 nA | 35.3 nA | 5 of 12 | 0.82 nA |
| slow_cold | -40.6 to +57.0 nA | 27.4 nA | 4 of 12 | 0.97 nA |
| fast_hot | -25.9 to +85.7 nA | 56.5 nA | 6 of 12 | 1.04 nA |

Two things add up. The chain has a systematic offset behind the mirror on the 0.5 uA range, without mismatch 15.3 nA at tt, 11.8 nA at slow_cold and 31.2 nA at fast_hot. The spread over the samples is about 30 nA sigma, against the 8 nA that the plan budgets for the pedestal, comparator and integrator together. The trim array, in turn, covers less than planned: its unit is 0.905 nA at tt rather than Iref/512 (0.977 nA), and its fixed sink 28.5 nA, so the codes reach -28.5 to +28.4 nA.

The systematic part also explains the short conversions of the transistor channel. The model, converting 0.25 uA with the reset trim code, reads 34, 33 and 36 at tt, slow_cold and fast_hot, where the transistor convert bench of the last CI run read 34, 34 and 36.

The fix belongs to the conveyor, mirror and trim cells and is not made here. The chain run does not separate the conveyor's bias sink from the mirror's pedestal, so a run of each against its own mirror copy is the next step. The systematic offset must come down to a few nA at every corner, the spread to the budget, and the trim must then cover three sigma of what is left (a seventh bit or a larger unit would do). The row stays pending until the model meets it.
