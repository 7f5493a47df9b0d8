# Conveyor: dump follower leaking at fast_hot

The 450 uA dump follower was first switched by a pfet_01v8 (W = 100 um, L = 0.15 um) in its drain. At fast_hot the switch leaked about 0.8 uA with step = 0, which the follower passed on to wdump. The low-bias follower was overridden and wdump sat 63 mV above win, so closing the bypass would have moved WE.

The switch is now an nfet_01v8 between the follower's source and wdump, driven by step. When it is off, the follower's source floats and no current reaches wdump. With step = 0 wdump now sits within 10 mV of win at every corner.
