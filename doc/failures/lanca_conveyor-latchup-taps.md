# Conveyor: latch-up taps of the dump follower

The dump follower's fingers are 25 um wide, and the first drawing had a substrate tap only below them. Magic's latch-up rule (LU.2) wants a p-tap within 15 um of all n-diffusion, and 61 places at the top of the fingers were further away.

A row of NMOS wider than 13 um now gets a second tap above its gate contacts. It is joined to vss through the substrate only, so it crosses no wiring.
