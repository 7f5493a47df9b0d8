# Control amplifier: idle bias

In idle the tail drops from 180 uA to 2 uA and the output stage runs at about 0.4 uA, 4.1 uA in all at tt.

## Idle current into the cell

The ctrl_loop testbench keeps 0.25 uA of redox current in the cell in idle, and the amplifier must carry it. With only the first-stage load resistors (10 to 18 kohm in those versions), the first stage could swing the output gates by less than 20 mV, so the class-AB stage could not carry 0.25 uA. The idle operating point had RE 108 mV away from vhold at tt with a 2 uA tail. A 4 uA tail passed until the cascode bias took 1 uA of it, and RE was then 130 mV off. In idle a 270 kohm resistor is now added in series with each load resistor (RLI1, RLI2, shorted by MRI1 and MRI2 in step and hold). The idle loops then cross at 34 to 40 Hz with 100 nF and at 52 to 84 kHz with the electrode open, with at least 73 deg.

## Charge on the held node at the change to idle

When the tail current falls, the pair's gate charge falls with it, and that charge goes onto the held node. In the settle testbench at tt vhold rises by 36 mV when idle starts, and RE then follows it with the idle loop's time constant of a few milliseconds. The first cut moved vhold by 3.0 mV here. The held value is only used again after the next step, which resamples it, so we have left it. If a later change ever returns from idle to hold without tracking, these 36 mV will appear at the cell.
