# Reference sourcing copy at slow_cold

The sourcing path copies Iref with a cascoded NMOS into a PMOS diode `pg`, then out of a matched PMOS. With the PMOS pair drawn at W/L 1/16, the diode needed 1.12 V at slow_cold, so `pg` sat at 0.58 V and the NMOS cascode MC2 lost its drain-source voltage. The sourced current fell by 0.64% there while tt was within 0.1%.

The PMOS pair is now W/L 4/16 LVT. `pg` sits at 0.83 V at slow_cold and MC2 stays saturated. The sourced copy is within -0.11% to +0.45% of Iref over the corners with `refp` at 0.85 V, and the sinking copy within 0.06%.
