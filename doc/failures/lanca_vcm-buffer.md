# vcm: dump buffer wiring and offset

In the first netlist the level-shift PMOS had its source and drain swapped and its body at vss. The output stage then carried no current, and the dump node moved 0.4 V for 2 uA. The PMOS devices of the diamond buffer now sit in their own wells, tied to their sources.

The buffer now sinks and sources 2 uA with about 25 mV of movement. Its offset is still large: dump sits 107 mV below vcm at tt, 12 mV below at slow_cold and 218 mV below at fast_hot. The NMOS and PMOS level shifters do not match the output devices, and the NMOS devices see different body effect. The mirror output is cascoded, so the offset only matters when the integrator's input is steered between dump and the summing node.
