# Replica bias on the integrator's second stage

To remove the integrator's systematic offset (0.2 mV) we tried the replica scheme used in the comparator: the second-stage sink copied a quarter-size replica of the output PMOS whose gate was the mirror diode node `p1`. This gives the inverting input a fast path around the mirror (M1 to `p1` to the sink), so the OTA became push-pull for one input only. The unity-gain frequency rose to 24 MHz, and the loop bench, which injects at `vcm` and relies on both inputs seeing the same gain, read 68 degrees of margin in reset where a direct break at M1's gate in a modified netlist gave 50 degrees.

The replica was removed. The second stage is biased from the `ib` diode again, and the two methods now agree within 3 degrees at tt in both reset and integration. The 0.2 mV offset stays and is nearly the same at every corner.
