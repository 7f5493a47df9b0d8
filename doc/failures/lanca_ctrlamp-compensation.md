# Control amplifier: Miller two-stage against the open electrode

The control amplifier was planned as a Miller two-stage whose Miller capacitor is switched out in hold, so that the 100 nF cell is the dominant pole. Worked through with the loads it must drive, the plan does not close:

- With the cell on the output, the Miller capacitor only loads the first-stage output, and the loop keeps a second pole at 1/(R1 Cc). The first stage must then have a low output resistance (A1 near 20), so the second stage's offset and its change at the bias switch are divided by little.
- With the electrode open (5 pF), a loop transconductance of 0.9 to 3.7 mS crosses unity near 30 to 120 MHz unless the amplifier is compensated. In hold, with the Miller capacitor out, nothing rolls the gain off before the first-stage pole.
- A Miller capacitor kept in hold needs gm2/Cpad well above gm1/Cc, which a class-AB stage at its low hold quiescent current cannot give.

We built the first cut as a current-mirror OTA instead. The LVT NMOS pair keeps its 32 uA tail in step and hold, and the output mirrors run at a gain B of 2 in hold and idle and 8 in step, with wide-swing cascodes. The loop transconductance is B gm1 (about 0.9 mS in hold and 3.7 mS in step), so the cell is the dominant pole in every bias. A 40 pF MIM capacitor on the output sets the pole with the electrode open. The output is push-pull and limited to B times the tail current (256 uA in step), so the conveyor's sink is never asked for more than it has. It is class A rather than class AB, and there is no Miller capacitor to switch.

At tt the hold loop crosses at 1.1 kHz into 100 nF and the step loop at 4.6 kHz. The phase margin is at least 67 degrees over the three corners, both cell values and the open electrode.
