# Control amplifier: droop from the sampled gates

The droop testbench fits a line to V(vhold) - V(WE) over 50 ms of hold. At the slow, cold crossings several mismatch samples drooped at about 80 mV/s, while the fast, hot corners gave under 0.1 mV/s. The keeper and the tri-switch were not involved. The held node was moved by the control amplifier, whose tail gate and cascode gate are sampled when hold bias starts (see "Control amplifier: tail noise on the held node"). There were two causes, and the first one hid the second.

## Hold bias at the operating point

The testbench held the amplifier at hold bias from the operating point on, so MSG and MSC were open and only the solver set the two sampled gates. Where the operating point converged, tail_gate sat at ib. Where gmin and source stepping failed, ngspice's transient fallback left tail_gate near 0.03 V. The tail then carried no current, RE stayed at 0.41 V while vhold was at 0.85 V, and the tail node drifted from 1.0 V to 1.59 V. The gate capacitance of the cut-off input pair carried that drift onto vhold, which rose by 26 mV, most of it in the first 10 ms. The line fit reads this as 80 mV/s. Junction leakage plays no part. What the failing samples share is an operating point that needed the fallback.

| Run before the change | Samples over 2 mV/s | Worst (mV/s) | Samples through the fallback |
|---|---|---|---|
| ss_hv_cold | 5 of 8 | 80.79 | the same 5, tail_gate 0.033 V |
| slow_cold | 2 of 8 | 70.09 | the same 2, tail_gate 0.028 and 0.030 V |

The controller enters hold bias only from step bias (amp_step falls and amp_hold rises on the same count). The one exception is the convert entry, which only testbenches use. The droop testbench now does the same as the controller. It runs step bias until 50 us and hold bias after that, V2 is sampled at 100 us and the bypass opens at 200 us. The worst sample of the first run (ss_hv_cold sample 3) then droops at 0.00058 mV/s.

## Cascode gate after the hold edge

With the hold edge in the testbench, fast_hot drooped at 1.49 to 2.21 mV/s, and 3 of its 8 samples were over the limit. The loads leave step bias at that same edge, so the drains d1 and d2 fall by 0.25 V. The cascode gate's Cgs is bootstrapped by e1 and e2, so little besides Cgd holds the gate, and after MSC has opened it follows the drains down. Its sample ends 65 mV below casc_ref. At 70 C the leakage of MSC pulls it back at about 24 mV/s. The pair's drains and the tail follow, and the pair's Cgd and Cgs carry about 100 fA onto vhold. A hand run of fast_hot sample 8 gave these slopes over the fit window:

| Node | Slope (mV/s) |
|---|---|
| casc_gate | 23.6 |
| e1 | 20.6 |
| tail | 5.6 |
| vhold | 2.35 |
| tail_gate | 0.08 |

The tail gate is not affected, because the tail devices give it about 95 pF of gate capacitance, which holds the sample within 0.1 mV of ib.

A 5 pF MIM capacitor (CCG, 50 x 50 um) now holds casc_gate to vss. In the same hand run the sample sits 14 mV below casc_ref and drifts at 1.8 mV/s, and the droop falls to 0.084 mV/s (0.033 mV/s with 10 pF). We also tried the same capacitor to the tail. In the same hand run it droops at 0.097 mV/s, and at fast_hot it adds only 1.3 pA of noise and lowers the stray on vhold to 5.6%. However, the sink-off phase margin falls from 50.1 to 47.6 deg, so we kept the capacitor to vss.

## Results

These are the droop runs after both changes. Each corner has 8 mismatch samples, the hold path and keeper come from their extraction, and the amplifier from its schematic (runs of 23 December 2026). No sample used the transient fallback.

| Corner | Least (mV/s) | Worst (mV/s) |
|---|---|---|
| tt | 0.0014 | 0.018 |
| slow_cold | 0.000013 | 0.000054 |
| fast_hot | 0.031 | 0.189 |
| ss_hv_cold | 0.0000038 | 0.000057 |
| ss_rc_low | 0.0000098 | 0.00012 |
| ff_lv_hot | 0.012 | 0.183 |
| ff_rc_high | 0.018 | 0.148 |

The capacitor AC-grounds the cascode gate in hold, so e1 no longer follows vhold. The pair's Cgd then adds to the stray on vhold, and more of the noise that moves WE reaches the cell. The sink-off phase margin rises by 6 to 8 deg, and the open-electrode step phase loses about 1 deg. The amplifier's other rows, from the same tree with and without the capacitor:

| Row | tt | slow_cold | fast_hot |
|---|---|---|---|
| noise_hold (pA) | 278.7 to 288.6 | 271.8 to 281.0 | 311.2 to 322.1 |
| control_amp_stability, worst phase (deg) | 52.7 to 57.2 | 56.5 to 55.2 | 50.1 to 54.9 |
| stray on vhold (% of Chold) | 5.49 to 6.46 | 4.19 to 5.04 | 6.40 to 7.51 |
| hold-loop crossing (Hz) | 1598 to 1616 | 1831 to 1852 | 1778 to 1803 |

Settling at fast_hot went from 0.233 to 0.237 mV, and after the change it reads 0.071 mV at tt and 0.049 mV at slow_cold. With the capacitor, noise_hold at ss_hv_cold reads 381.7 pA against 400 pA. We did not rerun it there without the capacitor. We also did not rerun the convert, convert_2ua, cycle, power, dynrange and records testbenches, which include the amplifier.

The fast_hot figure of 0.076 mV/s that CI gave before the change came from an amplifier that had never passed through the hold edge, so it was optimistic. The noise and convert testbenches still start in hold bias at the operating point, so their sampled gates still depend on that operating point converging.
