# Control amplifier: tail noise on the held node

The input pair is large, so its gate-source capacitance is several picofarads. In hold, inp is the held node, which only Chold (50 pF to WE) ties down, while inn is RE, which the amplifier drives. Any noise on the common source of the pair therefore divides onto the held node through Cgs and appears at the cell as if it were input noise. Because the tail node's noise voltage is the tail's relative current noise times nUT/2, a larger tail does not help.

## First cut of the new amplifier

The tail was mirrored from ib by 280. The noise testbench at tt gave 2166 pA, with 1377 pA from the amplifier and 1654 pA from the bias generator. Nearly all of it was flicker noise of the ib diode MB and of lanca_bias, reaching the cell through the tail. In an open-loop hand run, where inp is driven by a source, the same devices contributed almost nothing.

## Sampled tail gate

The tail devices now take their gate from tail_gate, which a switch connects to ib in step and idle and opens in hold. The tail gate then keeps its sample for the whole hold, and the noise of ib and of lanca_bias no longer reaches the tail. The tail's own flicker noise remains, which is why the tail units are LVT.

Our first switch was an NMOS device. Once it was open in an operating point, the only conductance on the tail gate was ngspice's gmin across its drain junction to the substrate, which pulled the gate to 0.14 V. The noise testbench then reported 476 pA from an amplifier whose tail carried no current (RE at -0.17 V). The switch is now an LVT PMOS whose n-well sits on ib. Its drain junction then returns to ib, so the operating point puts the tail gate exactly at ib, and in silicon the junction has no bias across it while the gate is held. The convert and noise testbenches start with the tail gate at ib (checked at tt).

The cascode gate of the pair (casc_gate) is sampled in the same way. Its bias current of 0.5 uA comes from a mirror of ib, and the diode MCD (about 150 kohm) turned that current noise into voltage noise on the cascode gate, which moved the pair's drains and reached inp through Cgd. The noise testbench gave 587 pA at tt before the cascode gate was sampled and 361 pA after.
