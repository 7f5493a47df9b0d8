# vcm: dump buffer offset

lanca_vcm makes vcm from a poly divider (26/55 of vdd) and copies it onto the dump node with a class-AB diamond stage. The mirror output is steered between dump and the integrator's summing node, so dump must sit within a few millivolts of vcm.

## First netlist

The level-shift PMOS had its source and drain swapped and its body at vss. The output stage then carried no current, and the dump node moved 0.4 V for 2 uA. The PMOS devices of the diamond now sit in their own wells, tied to their sources.

## Open-loop offset

With the wiring fixed, the diamond sank and sourced 2 uA with about 25 mV of movement, but it ran open loop. dump then sat 107 mV below vcm at tt, 12 mV below at slow_cold and 218 mV below at fast_hot, because the NMOS and PMOS level shifters do not match the output devices and the NMOS devices see different body effect.

An LVT error amplifier (pair 4/4, tail 0.5 uA, 2/8 load mirror, 0.8 pF at its output) now drives the diamond's input from the difference between vcm and dump, so the level shifters are inside the loop and no longer set the offset. The cell was not changed again here.

## Results

The convert testbenches print dump_vcm_mv, dump minus vcm at the first integration edge, as a signed figure that no row judges.

| Testbench | tt | slow_cold | fast_hot |
|---|---|---|---|
| convert, 0.5 uA range (mV) | 1.20 | 0.85 | 1.43 |
| convert_2ua, 2 uA range (mV) | 1.18 | 0.82 | 1.42 |

A hand DC run of the cell alone with 2 uA sunk and sourced at dump gives 0.9 to 1.7 mV at tt and 1.5 to 2.1 mV at fast_hot. What remains is the error amplifier's systematic offset, because its output sits 0.16 to 0.23 V below the diode side of its load mirror. One millivolt on the mirror output's 100 fF or so is 0.1 fC at each steering edge, about a thousandth of a count (one count is 0.5 uA for one 5.12 MHz period, 98 fC).
