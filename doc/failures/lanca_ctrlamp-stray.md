# Control amplifier: stray capacitance on the held node

The ctrl_loop testbench measures how closely the held node follows WE at 10 Hz while the cell current moves WE. In that measurement the amplifier has to change its output current, so the pair sees a real differential input of Iout/Gm, about a third of the movement of vhold. Only the part of the pair's gate charge that rides with the common source is bootstrapped, and the rest counts as stray. Three attempts failed before the figure settled at 4.5 to 7.1 %.

- Pair body on vss. The gate-to-bulk capacitance of the large LVT pair (2.2 pF a side for 1600/2) then goes to ground. The stray of WE's own noise (auxiliary amplifier, bias sink) into the cell rose with it, and the noise testbench at tt gave 525 pA, of which 401 pA came from the bias generator through the conveyor's bias lines at WE. With the body on the tail the same design gave 369 pA. The pair now sits in a p-well in deep n-well, with its body on the tail.
- No cascode, 1600/2 a side. The first stage's drain swings by its gain times the input, so the pair's gate-drain capacitance is multiplied (Miller). The stray was 9.6 % at tt and 11.1 % at fast_hot against the limit of 10 %. A tail of L 4 instead of L 2 only brought fast_hot to 10.6 %.
- No cascode, 3200/0.75 a side. This geometry has lower flicker noise and half the gate-source capacitance, but twice the width, and the stray rose to 13.5 % at fast_hot.

The pair's drains now sit under NMOS cascodes whose gate rides 0.17 V above the tail (diode MCD at 0.5 uA). The pair's drains no longer swing, and the stray is 6.0 % at tt, 4.5 % at slow_cold and 7.1 % at fast_hot with 3200/0.75 a side. The cascode also keeps the pair's drain junctions off the first-stage output.
