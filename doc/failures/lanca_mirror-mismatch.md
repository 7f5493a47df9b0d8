# Mirror: threshold mismatch bends the transfer

On the 2 uA range the conveyor's M1 carries 0.5 to 4.5 uA into four input units, and one output unit copies a quarter of it. Each unit of the mirror therefore runs from 0.125 uA at the +2 uA end of the sweep to 1.125 uA at the -2 uA end. With 16/16 LVT units the mirror testbench met mirror_linearity (0.1 % of full scale) without mismatch, but with 8 mismatch samples it missed at every corner. All figures in this note come from the extracted mirror and conveyor unless a line says otherwise.

| Corner | Without mismatch (%) | 8 samples (%) | Samples above 0.1 % |
|---|---|---|---|
| tt | 0.022 | 0.0063 to 0.1426 | 2 (worst sample 8) |
| slow_cold | 0.003 | 0.0185 to 0.1379 | 2 (worst sample 8) |
| fast_hot | 0.035 | 0.0197 to 0.1364 | 1 (worst sample 4) |

## Cause

We took tt sample 8 apart in hand runs of its own deck. The kit draws mismatch as a threshold shift (delvto) for each device, so we set the shift of chosen devices to zero, or kept only the sample's shift of one device with every other device nominal.

| Mismatch kept in | inl_pct (%) |
|---|---|
| every device (sample 8) | 0.143 |
| no device | 0.022 |
| the conveyor alone | 0.022 |
| the mirror alone | 0.144 |
| the five mirror units alone | 0.143 |
| the output unit Mmo alone (-0.83 mV) | 0.125 |
| the input unit Mm0 alone | 0.027 |
| the three range 1 input units alone | 0.035 |

The cascodes, the cascode bias, the pedestal and the conveyor play no part. The threshold offset between the output unit and the mean of the input units does it alone. An offset dV moves the copy by gm dV, and the unit's gm is far from proportional to its current, because a 16/16 unit runs in moderate inversion. At tt gm rises from 1.8 uS at 0.11 uA to 9.3 uS at 1.11 uA (gm/Id from 15.6 to 8.4 per volt). The error current follows gm and bends most at the low-current end, the +2 uA end of the sweep. On the nominal circuit, 1 mV on Mmo alone moves the figure from 0.022 % to 0.102 % or 0.147 %, depending on its sign.

The kit gives a 16/16 LVT PMOS a threshold sigma of 0.68 mV. Against the mean of four input units that is 0.76 mV, which gives the figure a sigma near 0.095 %. The 8 samples of the row were not unlucky. Over seeds 9 to 40 the same circuit read a median of 0.074 %, a 90th percentile of 0.169 % and a worst of 0.238 %.

## Sizing the units

In strong inversion the bend goes as gm times the threshold sigma, which is proportional to 1/L whatever W is. A wider unit lowers the sigma but raises gm almost as much, and a narrower one costs Vsg, which comes out of M1's drain-source voltage at slow_cold. The kit's LVT PMOS model ends at L = 20 um, and a longer unit has to be a series stack. We resized the units in hand runs of the extracted netlist and took the sigma of the figure from the bend that 1 mV on each segment of Mmo gives, with each input unit at a quarter of that weight (tt, mirror otherwise nominal).

| Unit | Area (um²) | Sigma of inl_pct (%) | Without mismatch (%) | M1 Vds at slow_cold (mV) |
|---|---|---|---|---|
| 16/16 (as drawn) | 256 | 0.095 | 0.022 | 456 |
| 32/16 | 512 | about 0.07 | | |
| 64/16 | 1024 | about 0.05 | input cascode in triode | |
| 3 x 16/16 in series | 768 | 0.038 | 0.006 | 307 |
| 3 x 16/16, drain segment 32/16 | 1024 | 0.034 | 0.006 | |
| 3 x 24/16 in series | 1152 | 0.035 | 0.008 | |
| 3 x 16/20 in series | 960 | 0.031 | 0.005 | |
| 4 x 16/16 in series | 1024 | 0.030 | 0.005 | 256 |
| 4 x 16/20 in series | 1280 | 0.026 | 0.008 | |

The wide units were tried first. One millivolt on Mmo still bends a 32/16 or 64/16 transfer by 0.11 % to 0.16 %, and only their lower threshold sigma helps. A standard-threshold unit has half the LVT's threshold sigma, but it put min 0.18 V above WE at tt and read 0.47 % without mismatch. It is out for the same reason the mirror is LVT.

A stack does not average its segments evenly. For 4 x 16/16 the bend per millivolt is 0.030 %, 0.016 %, 0.012 % and 0.009 % from the drain-side segment to the one at vdd, since the drain-side segment is the one in saturation. The sigma of the figure therefore falls more slowly than the number of segments. Over seeds 9 to 40 at tt, 3 x 16/16 read a median of 0.020 % and a worst of 0.086 %, and 4 x 16/16 a median of 0.030 % and a worst of 0.096 %. We took 4 x 16/16 (16/64). It still leaves M1 close to four times its saturation voltage at slow_cold (256 mV against 68 mV).

## Range 1 cascode gate switch

A 16/64 unit needs more drain-source voltage, and vdd - vc has to rise with it. Hand runs with vc forced from a bench source showed a fault at slow_cold that the 16/16 units had hidden. Msw_vcr, a PMOS with its gate at ground, passed vc to vcr, the cascode gate of the three range 1 input units. At slow_cold vc sits near 0.58 V, which leaves that switch in weak inversion. vcr settled 1.7 mV above vc at vdd - vc = 1.1 V and 44 mV above it at 1.2 V, the range 1 units lost drain-source voltage against Mm0 and Mmo, and they carried up to 0.12 % less than Mm0. The transfer then bent by 0.06 % without any mismatch. Msw_vcr is now an NMOS with its gate at range, which passes vc at every corner.

Figures without mismatch, 4 x 16/16 units, vc forced:

| vdd - vc (V) | 1.0 | 1.1 | 1.2 | 1.3 |
|---|---|---|---|---|
| slow_cold, PMOS switch (%) | 0.115 | 0.004 | 0.062 | 0.100 |
| slow_cold, NMOS switch (%) | 0.116 | 0.005 | 0.013 | 0.016 |
| tt, NMOS switch (%) | 0.005 | 0.007 | 0.013 | 0.014 |
| fast_hot, NMOS switch (%) | 0.018 | 0.014 | 0.011 | 0.022 |

Below 1.1 V at slow_cold the units leave saturation at the -2 uA end. The 1/8 diode Mcb0 gave 1.02, 1.12 and 0.92 V at tt, slow_cold and fast_hot, which is close to that edge at slow_cold and low for fast_hot. As 1/12 it gives 1.14, 1.23 and 1.04 V.

| Mcb0 | tt (%) | slow_cold (%) | fast_hot (%) |
|---|---|---|---|
| 1/8 | 0.005 | 0.002 | 0.031 |
| 1/12 | 0.009 | 0.014 | 0.015 |
| 1/16 | 0.014 | 0.016 | 0.012 |

## Change

- Each mirror unit (Mm0 to Mm3 and Mmo) is four 16/16 LVT devices in series. In the layout a unit is one strip of four fingers on shared diffusion, with its inner stripes left open. The row keeps its order (dummy, Mm1, Mm0, Mmo, Mm2, Mm3, dummy), so the output unit stays at the centroid of the input units, and every unit keeps its cascode on its right.
- Msw_vcr is an NMOS of 1/0.5 with its gate at range, in the NMOS switch row.
- Mcb0 and its copy Mpbp are 1/12 instead of 1/8, and the pedestal stack still gets 1 uA.

The mirror row is about 390 um long, and the cell grows from 188.7 um by 100.9 um (19 035 um²) to 413.6 um by 102.7 um (42 480 um²). The gate capacitance of the units on min is four times what it was. DRC and LVS of the cell pass in its own configuration.

## Results

mirror testbench, 8 samples at each corner. The headroom figures are the smaller of the two sweep ends.

| Figure | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| inl_pct (limit 0.1) | 0.0063 to 0.1426 | 0.0047 to 0.0641 | 0.0185 to 0.1379 | 0.0093 to 0.0764 | 0.0197 to 0.1364 | 0.0090 to 0.0515 |
| m1_vds_mv | 706 to 707 | 483 to 486 | 455 to 457 | 256 to 258 | 989 to 991 | 734 to 736 |
| mirror_vds_mv | 421 to 441 | 524 to 528 | 391 to 412 | 489 to 494 | 335 to 340 | 450 to 458 |
| cascode_vds_mv | 14 to 20 | 18 to 23 | 124 to 144 | 132 to 145 | 1.6 to 1.9 | 1.8 to 2.1 |

The worst sample is now sample 7 at every corner. With the threshold shift of the 20 unit devices set to zero, slow_cold sample 7 reads 0.004 % instead of 0.076 %. The units still set the figure. The mirror alone, fed by the stand-in of M1 without mismatch, reads 0.0048 %, 0.0137 % and 0.0126 % at tt, slow_cold and fast_hot (before 0.0178 %, 0.0008 % and 0.0340 %).

In hand runs over seeds 1 to 32, on the old extracted netlist with the three changes made by hand, the figure had a median near 0.02 % and a sigma near 0.03 % at every corner. The worst of those seeds read 0.091 %, 0.099 % and 0.084 % at tt, slow_cold and fast_hot. It is seed 16, whose drain-side segment of Mmo sits 2.2 sigma low and that of one input unit 2.4 sigma high, close to a 3 sigma case for the figure. The locked samples hold with about 0.024 % to spare at slow_cold, but a new draw, for instance after a layout change renumbers the extracted devices, can still land near the limit.

Other testbenches at tt:

| Testbench | Figure | Before | After |
|---|---|---|---|
| conveyor_loop | pm_deg, worst of 7 cases (limit 45) | 57.6 | 58.2 |
| noise | irn_pa (limit 400) | 288.9 | 285.8 |
| noise | share_mirror_pa | 104.3 | 102.3 |
| offset, 12 samples | residual_na, worst (limit 1.5) | 0.807 | 1.017 |
| offset, 12 samples | pretrim_na, worst | 65.4 | 43.0 |
| convert | code (32 expected) | 32 | 32 |

The residual of the offset testbench is what the calibration's averaged conversions leave in quarter counts, and it had a sigma near 0.5 nA on both trees (0.50 and 0.58 nA on the 2 uA range). Its worst sample moved from 0.81 to 1.02 nA, while the offset before the trim fell. We did not trace either change further. These testbenches ran at tt only, with the other cells on the schematic as the configuration has them. convert_2ua, cycle, power and the model's other rows were not part of these runs. The clean-clone CI run of 24 December 2026 on the tree with this change then ran every row of the channel at its corners and met each, with mirror_linearity at 0.064 % (tt, 8 samples) and offset_residual at 1.017 nA (tt). The transfer on the 0.5 uA range was still not run.
