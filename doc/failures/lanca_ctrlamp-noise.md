# Control amplifier: input noise in hold

The input pair is 16 devices of nfet_01v8_lvt 200/0.75 a side (2400 um2) at a 178 uA tail, in weak inversion. The loads, the output mirrors and the sink mirror carry poly degeneration of 0.2 V in hold, so their flicker noise is divided by three to four, and the first stage's differential gain of about 21 divides the output stage's noise again. The pair gives 5.1 of the 6.05 nV/rtHz at 2 kHz (tt), the loads 1.4 and the output mirrors 1.8.

## Hand runs

The amplifier was run alone in hold and open loop, into 100 ohm and 100 nF, with its output servoed to inn at DC through 1 Gohm and 1 F (both noiseless). Input-referred noise in nV/rtHz at RE of 0.65 V (0.85 V changes it by less than 2 %).

| Corner | 300 Hz | 1 kHz | 2 kHz | 5 kHz | 100 kHz |
|---|---|---|---|---|---|
| tt | 12.3 | 7.37 | 6.05 | 5.20 | 4.69 |
| slow_cold | 11.5 | 6.94 | 5.74 | 4.98 | 4.52 |
| fast_hot | 13.2 | 7.76 | 6.29 | 5.34 | 4.76 |

Our target was 5 nV/rtHz from 300 Hz to 5 kHz, 1/f noise included, and it is met only at 5 kHz at slow_cold. The first cut of the amplifier gave 330 nV/rtHz at 1 kHz.

## Why 5 nV/rtHz is out of reach here

- The kit's thermal noise for an LVT device in weak inversion is about 1.3 times the shot-noise value in amplitude, so even at 100 kHz the pair alone gives 3.9 nV/rtHz with 178 uA. Since the noise near 2 kHz falls roughly as the square root of the tail current, 5 nV/rtHz at 2 kHz would need about 260 uA, 15 uW more than now on average. The power testbench gives 125.8 uW at tt against 130 uW.
- The 1/f noise at 300 Hz needs more gate area. Area raises the pair's gate-source capacitance, which sets both the stray on the held node and the coupling of tail noise onto it.
- In the kit models, pfet_01v8_lvt has about the same flicker noise per area as nfet_01v8_lvt at equal current (device sweeps at 35 and 70 uA), and a PMOS pair at RE of 0.9 V and 1.7 V would leave 0.2 V for its tail.
- At equal area, wide short devices are quieter than long ones in weak inversion: 3200/0.75 gave 4.0 nV/rtHz at 2 kHz and 70 uA against 4.2 for 1600/2, with 6.6 pF of gate-source capacitance against 11.4 pF.

## Noise testbench

The noise testbench (a .noise estimate of the hold state) gives the following, with the hold loop's crossing from the ctrl_loop testbench.

| Corner | irn_pa | control amplifier's share (pA) | hold_fu_hz |
|---|---|---|---|
| tt | 326.7 | 208.1 | 1589 |
| slow_cold | 310.6 | 207.3 | 1821 |
| fast_hot | 369.7 | 232.9 | 1767 |

The noise_hold limit of 400 pA is met at every corner and the stretch of 250 pA at none. The control amplifier's share is above the 200 pA that we aimed at. The bias generator (158 to 205 pA), the conveyor (116 to 135 pA) and the mirror (103 to 127 pA) now make up the rest.
