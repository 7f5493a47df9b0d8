# Convert testbench: operating point through the transient fallback

At slow_cold the convert testbench's operating point converged only through ngspice's transient fallback, after dynamic gmin, true gmin and source stepping had failed. At tt and fast_hot it converged by gmin stepping. The hold capacitor's node already had its `.ic`.

## Cause

ngspice solves the operating point of a deck with XSPICE parts more than once, and the event-driven part is evaluated between the solves. XSPICE starts every digital net at zero, so the first analog solve sees every bridge output low, whatever the entry preset: the bias generator, the conveyor and the hold path are off, and nothing holds WE against the cell current. In the fallback's solution WE sat at 135 V. The second solve, with the preset levels, converged directly. A `.nodeset` or `.ic` does not help the first solve, because WE has no DC path there at all.

Hand runs at slow_cold, with the controls driven from fixed sources instead of the controller, showed what the first solve needs.

| Controls in the solve | Result |
|---|---|
| every control low | transient fallback |
| every control low, no cell current | transient fallback |
| bias_en, keep, rst_int and t5 high, the others low | true gmin stepping |
| the convert entry's levels | dynamic gmin stepping |

## Fix

The preset gates in `benches/lanca_controller.inc` now carry each preset inverted through the adc_bridge and restore it with a d_inverter. An inverter whose input starts at zero starts at one, so the first solve sees every preset control high (bias, conveyor and hold path on, WE held), and the next solve sees the entry's levels. After 200 ns the gates behave as before.

## Results

Both convert testbenches now converge by dynamic gmin stepping at every corner, without the fallback. At slow_cold the operating point is the one the fallback reached, within 0.9 mV on the floating drains of the off range-1 mirror units and 0.2 mV elsewhere.

The cycle and power testbenches include the same file. They were not rerun, but a hand run of the cycle testbench's operating point alone (a 5 ns transient) converges by gmin stepping at tt. At slow_cold, where the cycle row does not run, its second solve still needs the fallback, as both its solves did before the change.
