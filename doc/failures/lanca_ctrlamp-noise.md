# Control amplifier: input noise in hold

The first cut misses its noise target by a wide margin. A .noise run of the amplifier in hold, as a follower into the 100 nF cell at tt, gives 330 nV/rtHz at 1 kHz input-referred, against 10 nV/rtHz. This is a hand run and not a signoff bench.

Nearly all of it is 1/f noise of the NMOS output mirror. The mirror reference `M7` (nfet_01v8, W/L 2/1) and the hold output group `M8A` give 229 nV and 115 nV at the output at 900 Hz. The PMOS mirrors add 20 to 33 nV each, and each input device gives 10 nV (8 nV of it 1/f). The mirror devices were sized for the output pole with the electrode open, not for noise.

To reach the target, the mirrors must have far larger area (LVT where the headroom allows) and a lower gm than the pair, and the pair needs more gm and area. Larger mirrors lower the mirror poles, so the output capacitor must grow with them. This was not done in the first cut.
