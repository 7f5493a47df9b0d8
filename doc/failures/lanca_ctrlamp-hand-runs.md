# Hand runs without the HSPICE compatibility mode

Early hand runs of the control amplifier showed a 4.5 mV systematic offset and a step-to-hold offset change near 1 mV. The same netlist under signoff gave 0.07 mV. signoff runs ngspice with `set ngbehavior=hsa` for sky130, and the hand runs had no compatibility mode, so the kit's expressions were evaluated differently.

Hand runs now use a `.spiceinit` with `set ngbehavior=hsa` and `set num_threads=1`, and every figure in the notes comes from runs made that way or from signoff.

## Corner decks copied from signoff

A deck that signoff writes for one corner states the supply twice, in its header and again after `.endc`. We reduced a fast_hot ctrl_loop deck to single phases and swapped only its header for tt and slow_cold, so those hand runs still ran at 1.9 V. They gave a hold crossing of 1891 Hz at tt where signoff gave 1617 Hz for the same netlist. The reduced decks now replace every corner setting, and at tt they give exactly what signoff gives.
