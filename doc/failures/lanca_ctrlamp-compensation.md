# Control amplifier: compensation by the cell

The amplifier is a two-stage design with a class-AB output and no Miller capacitor. With 10 to 100 nF of double layer on the output, a Miller capacitor would leave two low poles, so the cell itself is the dominant pole in every bias and the first stage keeps a modest gain (a resistive load of 7.8 kohm) with its pole far above the loop's crossing.

With the electrode open, a 40 pF MIM capacitor on the output sets the pole. The open-electrode loops then cross at 1.9 to 2.3 MHz in hold (70 to 72 deg) and 6.1 to 7.4 MHz in step (56 to 59 deg) over the three corners.

## Sink off and the output capacitor

We first used 80 pF on the output, to give the open-electrode loops more margin. In sink off the ctrl_loop testbench then gave 43 deg at tt and 42 deg at fast_hot against the 45 deg of the stability row. As the note "Control loop: phase margin in sink off" describes, the output capacitor resonates with the inductive impedance at WE near 1 MHz, and a larger capacitor moves that resonance down into the band where the step loop still has gain. A lower step transconductance helped only 3 deg. With 40 pF the worst sink-off margin is 52.5 deg at fast_hot.
