# Control amplifier: idle bias

In idle the tail drops from 180 uA to 2 uA and the output stage runs at about 0.4 uA, 4.1 uA in all at tt.

## Idle current into the cell

The ctrl_loop testbench keeps 0.25 uA of redox current in the cell in idle, and the amplifier must carry it. With only the first-stage load resistors (10 to 18 kohm in those versions), the first stage could swing the output gates by less than 20 mV, so the class-AB stage could not carry 0.25 uA. The idle operating point had RE 108 mV away from vhold at tt with a 2 uA tail. A 4 uA tail passed until the cascode bias took 1 uA of it, and RE was then 130 mV off. In idle a 270 kohm resistor is now added in series with each load resistor (RLI1, RLI2, shorted by MRI1 and MRI2 in step and hold). The idle loops then cross at 34 to 40 Hz with 100 nF and at 52 to 84 kHz with the electrode open, with at least 73 deg.

## Charge on the held node at the change to idle

When the tail current falls, the pair's gate charge falls with it, and that charge goes onto the held node. In the settle testbench at tt vhold rose by 36 mV when idle started, and RE then followed it with the idle loop's time constant of a few milliseconds. The first cut moved vhold by 3.0 mV here. We first left it, because the next step resamples the held value.

That reasoning missed the cell itself. It follows vhold through the whole idle, so every step of a running cycle started from the moved potential. The idle_step testbench runs the whole channel with the controls that lanca_ctrl drives (traced from the RTL inside the model) through a cycle of conversions, 20 ms of idle and the next step, with the conveyor, mirror, hold path and keeper from their extracted layout and the other cells from their schematics. Before the fix it gave:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| cell move in idle (mV) | 33.2 | 26.6 | 43.1 |
| step after the idle, distance from 200 mV (mV) | 33.4 | 26.8 | 43.2 |

The step itself settled, so the error lay in where each step started. Runs of the channel made before this testbench existed found that closing the bypass and turning the converter off move the cell by under 0.03 mV. The settle testbench had stepped 0.5 ms into its idle, before RE had followed far.

## Fix

The controller now raises `track` in idle, so the setpoint of the last step drives vhold through the tri-switch for the whole idle and takes up the pair's charge. The idle entry's reset preset tracks as well. The sample onto Chold, the keeper and the three bias levels are unchanged. In the idle_step testbench of the clean-clone CI run of 24 December 2026, which holds reset for 20 ms before the first step, the cell now moves by -0.26, -0.12 and -0.54 mV in the idle, and the next step is 0.10, 0.03 and 0.39 mV from 200 mV at tt, slow_cold and fast_hot (row idle_step, at most 2 mV).
