# Conveyor: setting Zin to 2 to 3 kohm

A poly resistor in series with win was tried first, because its value holds to about 14 % over the corners. It was dropped. WE then depends on the current through the resistor, which is the bias current while the bypass is closed and the cell current after release, so WE would jump by about 2.4 mV at release. That charge would still flow during the first conversion.

Zin is now set inside the loop. The auxiliary amplifier's output is loaded by M1d, a copy of M1 at the same current density whose source is held by a replica of the auxiliary device. The loop gain is then gm_aux / gm_M1d and Zin = k / gm_aux, with k set by the instance ratio. This is independent of the M1 current and, to first order, of the range. A sink equal to k times the bias sink takes the M1d current out of the replica, so the replica stays at the auxiliary device's current density.

On range 1 the M1d current is 2.5 times larger and the replica's own impedance reduces k. With three replica instances (3.75 uA) Zin is 1.95 to 2.18 kohm on range 1, just below 2 kohm at slow_cold.
