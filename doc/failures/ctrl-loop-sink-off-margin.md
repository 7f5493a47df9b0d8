# Control loop: phase margin in sink off

In sink off (250 us to 550 us of each cycle) the control amplifier is still at step bias, the hold path tracks and the bypass is closed, but the 250 uA step sink and the large dump follower are off. WE then sits on wdump, held by M1 and the low-bias dump follower (Mfs), whose common gate ga is the auxiliary amplifier's output. The ctrl_loop testbench gave 31.3 deg in this phase at tt (33.1 at slow_cold, 31.7 at fast_hot) against the 45 deg of the control-amplifier stability row. Every other phase passed.

## Cause

Above the corner of the double layer the amplifier drives Rs in series with the impedance at WE. With the follower at 1 uA (equal to the bias sink on the 0.5 uA range) that impedance is 1.1 kohm at low frequency. It rises inductively once the auxiliary gain rolls off on ga, and reaches 10 kohm near 600 kHz (hand run, tt, electrode open). At step bias the loop transconductance is about 2.3 mS, so the loop gain never falls below 0 dB on the double layer. It stays at 12 to 21 dB from 15 kHz to 400 kHz and crosses only near 1 MHz, where the 40 pF output capacitor resonates with the inductive WE and the phase has reached -149 deg.

## Hand runs

Each run is the ctrl_loop testbench reduced to the sink-off phase at 10 nF.

| Change | tt | slow_cold | fast_hot |
|---|---|---|---|
| none | 31.3 | 33.1 | 31.7 |
| output capacitor 20 pF | 37.2 | | |
| output capacitor 80 pF | 26.7 | | |
| output capacitor 160 pF | 24.4 | | |
| follower sink at 4 uA, Mfs unchanged | 49.0 | | |
| Mfs and its sink times 4 | 51.6 | 59.9 | 49.8 |
| Mfs and its sink times 5 | 58.2 | 68.7 | 55.6 |
| Mfs and its sink times 6 | 64.6 | 77.4 | 61.3 |
| Mfs and its sink times 8 | 77.2 | | |

A larger output capacitor moves the resonance down into the inductive band and makes the margin worse. A smaller one helps too little and would cost the open-electrode margin. Raising the follower current lowers both the low-frequency impedance and the inductance at WE, because both scale with 1/gm of the follower.

## Fix

The low-bias follower now has ten copies of M1 (Mfs0 to Mfs9) and a sink of five times the bias sink (20 units on nb, 30 on nbr), so it runs at 5 uA on the 0.5 uA range and 12.5 uA on the 2 uA range. Its current density still equals that of M1 at zero signal, so wdump follows win while the bypass is open, as before. The auxiliary current and the bias sink are unchanged. The follower current is constant in every phase, so nothing switches at the bypass edges.

The cost is 4 uA on the 0.5 uA range in every phase, about 7.2 uW at 1.8 V (10 uA on the 2 uA range). The power testbench was not rerun.

## Results

Runs of the project's testbenches on the schematic with the new conveyor.

| Testbench | Figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ctrl_loop | sink_off margin at 10 nF (deg) | 58.2 | 68.7 | 55.6 |
| ctrl_loop | sink_off margin at 100 nF (deg) | 59.3 | 71.1 | 56.3 |
| ctrl_loop | worst of every phase (deg) | 58.2 | 68.7 | 55.6 |
| settle | error_mv, worst direction | 0.091 | 0.177 | 0.182 |
| conveyor_loop | worst margin (deg) | 57.4 | 58.3 | 56.4 |
| convert | code_error | 2 | not run | not run |

The settle error at tt was 0.262 mV before the change (the same deck run by hand with the old conveyor), because the follower's gate now moves less when the step sink turns off. The settle_track phase of ctrl_loop, which sees the same WE at hold bias, went from 52 deg to 110 deg at tt. The conveyor_loop worst case at tt was 57.5 deg before.

At slow_cold the conveyor_loop testbench printed no figure, with the old conveyor as with the new one, because its operating point failed after gmin and source stepping. The deck now sets `itl1=1000`, and it converges there with 58.3 deg for both conveyors.
