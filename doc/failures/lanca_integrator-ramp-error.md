# Summing-node shift during deintegration

In the first cut the integrator OTA had a 2 uA tail and a 2 pF Miller capacitor. While the output ramps, the first stage must drive the Miller current Cc dVout/dt, so the summing node moves by (Cc/Cint) I/gm1. During deintegration at 0.5 uA this was 0.23 mV, about half a count of a 64-count conversion, and it shifts the charge balance because the comparator decides on `out` while the charge sits across Cint.

We raised gm1/Cc by four: a 4 uA tail, a 1 pF Miller capacitor and a 16 uA second stage to keep the output pole ahead. The RHP zero then cost 30 degrees of margin (44 degrees at tt), so a res_high_po of about 15 kOhm now sits in series with Cc. The shift is 0.08 to 0.11 mV over the corners, and the remainder is a near-constant part of the count that the controller subtracts.
