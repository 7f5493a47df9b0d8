# Mirror: transfer bends at fast_hot

On the 2 uA range M1 carries 0.5 to 4.5 uA into four input units, so each pfet_01v8_lvt unit of the mirror runs at 0.125 to 1.125 uA. With units of W/L 8/8 and a cascode bias from three 1/8 diodes at 1 uA, the transfer deviated from its best-fit line by 0.160 % of full scale at fast_hot against the limit of 0.1 % (tt 0.067 %, slow_cold 0.006 %). At fast_hot the input cascode was left with 18 mV at the +2 uA end, and we first took that, together with weak inversion of the units at 0.125 uA, as the cause.

## First two attempts

Both made the row worse at every corner:

- a cascode bias from a mirror unit at 1 uA, meant to track the mirror's Vsg (tt 0.209 %, fast_hot 0.437 %);
- narrower mirror units, W/L 4/8, for more Vsg (tt 0.083 %, slow_cold 0.094 %, fast_hot 0.243 %).

Both took drain-source voltage from the mirror units at the -2 uA end.

## Cause

We drove the cascode gate vc from a bench source in hand runs of the mirror testbench, with the 8/8 units, and swept it. The deviation depends on vdd - vc alone and has a broad optimum at each corner.

| vdd - vc (V) | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.10 | 1.20 |
|---|---|---|---|---|---|---|---|
| tt (%) | 0.058 | 0.024 | 0.012 | 0.012 | 0.019 | 0.027 | 0.020 |
| slow_cold (%) | 0.062 | 0.015 | 0.006 | 0.003 | 0.002 | 0.002 | 0.009 |
| fast_hot (%) | 0.039 | 0.029 | 0.027 | 0.052 | 0.071 | 0.095 | 0.110 |

The three diodes gave 0.66 V at fast_hot and 0.79 V at tt, well below the optimum. The bend came from the mirror units at the -2 uA end, where each carries 1.125 uA in strong inversion with only 0.27 V across it at fast_hot, close to the edge of saturation. The squeezed input cascode at the other end costs little. At the optimum vc that cascode is in triode at fast_hot, but a long mirror unit has so little output conductance that the drain voltage it no longer matches moves the copy by well under a nanoamp.

## Third attempt

- The cascode bias is one 1/8 unit at 1 uA instead of three. This puts vdd - vc at 0.92 V at fast_hot, 1.02 V at tt and 1.12 V at slow_cold, and the diode follows the PMOS threshold over the corners in the same direction as the optimum.
- The mirror units are 16/16, so the current sources in the signal path have L of 15 um or more, as the noise budget assumes. W/L stays at 1.

The mirror is still built from identical unit instances (four input units and one output unit, with their cascodes), so it can be drawn as a common centroid with dummies.

## Results

Mirror testbench on the schematic, 2 uA range, swept from -2 uA to +2 uA. The headroom figures are the smaller of the two sweep ends.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| inl_pct (limit 0.1) | 0.0222 | 0.0031 | 0.0346 |
| m1_vds_mv | 706.6 | 456.1 | 989.5 |
| mirror_vds_mv (mirror units) | 429.4 | 399.8 | 337.3 |
| cascode_vds_mv (input cascode) | 17.3 | 134.9 | 1.8 |

The row is met at every corner. The testbench used to print the smaller of the mirror and cascode voltages as one figure. It now prints both, because the input cascode sits in triode at the +2 uA end at tt and fast_hot by design.

Hand runs of the same sweep on the 0.5 uA range (1:1, -0.5 uA to +0.5 uA) give 0.003 %, 0.001 % and 0.024 % of that range's full scale. The units' gate capacitance on min is four times larger than before. The conveyor_loop testbench still gives 57.5, 58.4 and 56.4 deg at tt, slow_cold and fast_hot, as before the change, and the noise testbench at tt gives the mirror a share of 108.7 pA, down from 113 pA.
