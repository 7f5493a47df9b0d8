# Extracted core: cycle bench over its time limit

With keeper, hold path and conveyor simulated from Magic's extraction, the cycle bench ran for more than 56 minutes at tt and was stopped short of its 60-minute limit. On the schematic it needs about 45 minutes. Magic extracts every finger as a transistor of its own, so the conveyor grew from 176 devices on the schematic to 300 in the extraction (the 15 follower units of four fingers alone became 60), and 25 of them are dummies with all four terminals on one net. A hand run of the first 100 us of the cycle deck took 28 % longer than on the schematic.

## Fix

The benches now simulate our own reduction of Magic's extraction (`scripts/extract_cell.tcl`, then `scripts/reduce_extracted.py`, both run by `make`). Fingers with the same gate, bulk, pair of diffusion nets, model, width and length become one instance with `mult` and `m` set to their count, and their diffusion areas and perimeters are averaged. The kit scales mismatch with 1/sqrt(l w mult), so a merged group keeps the spread of its fingers' sum, drawn once. Dummies with all four terminals on one net are dropped. Every capacitor of the extraction is kept.

The conveyor then has 36 transistor instances, the keeper 18, the hold path 14 and the mirror 33. conveyor_loop at tt gives 57.5704 deg with either netlist, mirror_linearity at tt 0.02218 % with either, and the convert bench's code at tt is 32.

The mirror bench probes the drain of a mirror unit (a0), which our extraction only names if the layout labels it, so the mirror's layout script now labels that net.
