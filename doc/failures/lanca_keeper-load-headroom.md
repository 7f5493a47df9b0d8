# Keeper: load mirror headroom

The keeper's PMOS load mirror was first drawn with pfet_01v8 (W/L 1/4 at 0.25 uA). Its diode node sat at 0.56 V at tt, only 0.14 V above the folding node, and at slow_cold the standard PMOS threshold would have put it below the folding node. The load is now pfet_01v8_lvt, and the diode node sits at 1.02 V (tt) and 0.80 V (slow_cold).

The price is a larger systematic offset, because the diode node is now further from the output. The keeper follows its input to within +0.4 to +1.3 mV between 0.6 and 0.9 V at tt, inside the 2 mV allowed for the tri-switch middle node.
