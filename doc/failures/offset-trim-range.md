# Offset before trim beyond the trim range

The offset bench runs the start-up calibration in the model with parameters from mismatch runs of the conveyor, trim, mirror, vcm, integrator, reference and comparator (12 samples at each corner). On the 0.5 uA range the trim search cannot null the offset of every sample, so offset_residual misses by far. On the 2 uA range the averaged correction holds every sample.

| Corner | Offset before trim, 0.5 uA range | Residual, 0.5 uA range, worst | Samples over 1.5 nA | Residual, 2 uA range, worst |
|---|---|---|---|---|
| tt | -39.4 to +64.8 nA | 35.3 nA | 5 of 12 | 0.82 nA |
| slow_cold | -40.6 to +57.0 nA | 27.4 nA | 4 of 12 | 0.97 nA |
| fast_hot | -25.9 to +85.7 nA | 56.5 nA | 6 of 12 | 1.04 nA |

Two things add up. The chain has a systematic offset behind the mirror on the 0.5 uA range, without mismatch 15.3 nA at tt, 11.8 nA at slow_cold and 31.2 nA at fast_hot. The spread over the samples is about 30 nA sigma, against the 8 nA that the plan budgets for the pedestal, comparator and integrator together. The trim array, in turn, covers less than planned: its unit is 0.905 nA at tt rather than Iref/512 (0.977 nA), and its fixed sink 28.5 nA, so the codes reach -28.5 to +28.4 nA.

The systematic part also explains the short conversions of the transistor channel. The model, converting 0.25 uA with the reset trim code, reads 34, 33 and 36 at tt, slow_cold and fast_hot, where the transistor convert bench of the last CI run read 34, 34 and 36.

This first run made no fix. The systematic part has since gone with the mirror's cascoded pedestal, and the offset bench without mismatch now reads 0.3 nA before the trim at tt. The spread stayed.

## Second attempt: bias outputs and trim steps

Hand runs of the chain deck at tt, with the device currents read at zero input on 12 mismatch samples, split the spread before the trim as follows (standard deviation over the samples, referred to the input).

| Source | Mean | Sigma |
|---|---|---|
| Bias generator, conveyor output against mirror output (MO2 against MO3, 4/4) | -3.8 nA | 25.3 nA |
| Conveyor bias sink against its own diode | -12.7 nA | 5.3 nA |
| Mirror output against input on the 0.5 uA range | -0.1 nA | 7.9 nA |
| Pedestal against the mirror's own diode | -14.8 nA | 5.3 nA |
| Chain output, electrode open | 2.2 nA | 24.5 nA |

The conveyor's bias sink and the mirror's pedestal each take their 1 uA from their own output of the bias generator, so the two output PMOS devices set most of the offset. MO2 and MO3 are now 16/16 (four fingers), sixteen times the area at the same W/L, and the other two outputs keep 4/4. The trim array's unit diode went from 32 to 29 units and its fixed sink from 16 to 14 stacked devices, so a step is 1.0 nA and the codes reach -32.6 to +30.4 nA at tt.

The offset bench then gives, with 12 mismatch samples at each corner:

| Corner | Offset before trim, 0.5 uA range | Trim codes | Residual, worst of both ranges |
|---|---|---|---|
| tt | -27.8 to +19.9 nA (sigma 13.5) | 12 to 60 | 0.81 nA |
| slow_cold | -28.2 to +19.1 nA (sigma 13.4) | 13 to 60 | 0.92 nA |
| fast_hot | -26.1 to +22.3 nA (sigma 13.7) | 9 to 58 | 1.16 nA |

The row is met at every corner. Note that the spread that remains, about 13.5 nA sigma, is still above the 8 nA that the plan budgets, and the trim reaches 2.3 sigma of it, so a larger lot would see parts that the search cannot null. The remaining terms sit in the drawn conveyor and mirror (the sink and pedestal units against their diodes, the mirror's 16/16 LVT pair), and larger units there need a new layout.

The larger output devices put about 4.6 pF more on the bias generator's vgp node. The start-up bench then showed a point-to-point ringing of the capacitive currents in its diode loads at slow_cold that never decayed (trapezoidal integration, 25 uV on a 0.8 pF node at 100 ns steps), and its settling check read it as a current that never settles. The bench now integrates with gear, and the generator settles in 1.8 to 10.3 us at the three corners.
