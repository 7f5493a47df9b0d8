# Mirror: cascode squeezed at fast_hot

The mirror units (pfet_01v8_lvt, W/L 8/8) run in weak inversion at the +2 uA end of the 2 uA range (0.125 uA per unit). At fast_hot their Vsg is only 0.34 V there, and the input cascode is left with 18 mV. The input side then no longer matches the output side, and the transfer bends: 0.160 % of full scale against the limit of 0.1 %. At tt (0.067 %) and slow_cold (0.006 %) the row is met.

Two changes were tried and made things worse at every corner:

- a cascode bias from a mirror unit at 1 uA, meant to track the mirror's Vsg (tt 0.209 %, fast_hot 0.437 %);
- narrower mirror units, W/L 4/8, for more Vsg (tt 0.083 %, slow_cold 0.094 %, fast_hot 0.243 %).

Both took drain-source voltage from the mirror devices at the -2 uA end, where they already have only about 0.2 V. The room for mirror and cascode together is roughly one LVT threshold. A cascode bias that follows the signal current, or a mirror that is not in weak inversion at the low end, is still needed.
