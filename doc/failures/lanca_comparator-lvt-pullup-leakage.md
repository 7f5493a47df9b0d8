# Comparator offset from an LVT pull-up

The disable pull-up on the comparator's first-stage output `x` was first drawn as a pfet_01v8_lvt with its gate on `en`. With the comparator enabled it sits at Vgs = 0, and at fast_hot it still conducted 84 nA into `x`. That current had to be balanced by the input pair, so the trip point moved to 1.39 mV above `inn` (about 3 counts of a 64-count conversion), against 0.08 mV at tt.

The pull-ups that are off in normal operation (`MPU` in the comparator and integrator, `MOFFP` on the comparator bias, `MPOFF` and `MPBOFF` in the reference) are now standard-Vt pfet_01v8. The comparator's trip offset is 0.03 to 0.12 mV over the three corners. The same leakage on the reference's `pg` node would have added to the sourcing copy.
