# Hold path: finger pitch of short-gate switches

The bypass switch (eight fingers, L = 0.15 um) failed DRC for metal1 spacing at every via on its stripes. The drawing script placed the stripes at L + 0.29 um, 0.44 um apart, but the kit's generator stretches the finger pitch of a multi-finger device with a gate shorter than 0.185 um, and the stripes lay 0.48 um apart.

The scripts now take the drawn gate length as 0.19 um for such devices when they place stripes, gate contacts and vias.
