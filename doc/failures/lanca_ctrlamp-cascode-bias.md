# Control amplifier: output mirrors, offset and cascode bias

The output stage has two mirrors. MPO copies the load ML1 onto the output, and MPX copies ML2 into the NMOS mirror MND and MNO, which sinks from the output. In hold every device of these mirrors has a poly resistor in its source that drops 0.2 V, which suppresses their flicker noise, and in step the resistors are shorted so that the class-AB output can reach its peak current.

## Offset at the bias change

Without cascodes the two mirror paths saw different drain voltages (the output at 0.65 to 0.85 V, sink_gate at 0.53 V in step and 0.76 V in hold), and channel-length modulation made them unequal. Degeneration hides this in hold, but not in step. In hand runs at tt the input offset was -0.10 mV in hold and +0.48 mV in step, a change of 0.58 mV at the bias change, which the cell's charge budget allows only 50 uV. MPO and MPX now share one PMOS cascode gate (pcasc), and MND and MNO share one NMOS cascode gate (ncasc) as a low-voltage cascode. The change is now below 20 uV at every corner (hand runs at RE of 0.65 and 0.85 V).

## Cascode gates that follow the degeneration

A fixed NMOS cascode gate cannot serve both biases, because the sources of MND and MNO sit 0.2 V higher in hold than in step. With the gate set for step, MND had 2 mV across it in hold and the sink path collapsed (sink_gate at 1.46 V). Each cascode gate is therefore set by a diode on top of a replica resistor (RSNR, RSPR) that drops the same 0.2 V at 0.5 uA and is shorted unless hold is asserted.

## Step peak

With the PMOS cascode gate 0.77 V below vdd and cascodes of 40/0.5, MPO ran into triode as its current rose, and the amplifier alone gave a peak of 124 uA into 100 nF in step (hand run at tt), against the 250 uA that the step needs. Cascodes of 200/0.5 raised it to 194 uA. The PMOS cascode gate is now 1.02 V below vdd in step (diode MDP of 0.42/6), and the peak is at least 291 uA sourced and 284 uA sunk at every corner, from a quiescent output current of 21 to 32 uA.
