# Control amplifier: charge on the held node at the idle change

When the amplifier drops from hold to idle, its tail current falls from 32 uA to 1 uA and the tail node rises by about 0.12 V. The gate-source capacitance of the input device on `inp` couples this onto the held node, and vhold rises by 3.0 mV at tt. RE moves by less than 0.05 mV, because the amplifier's offset moves with it, so idle still keeps RE where it was.

The held value is only used again after the next step, which resamples it. We have kept the first cut as it is. If a later change ever returns from idle to hold without tracking, this 3 mV will appear at the cell.
