# Conveyor: device sizes outside the kit's model bins

The first netlists of the conveyor did not reach an operating point. Three causes were found in the sky130 models as installed:

- nfet_01v8 has no model for L above 20 um, so the bias sink and the pedestal use L = 20 um.
- nfet_01v8 at L = 20 um with a total width between 5 um and 7 um gives a singular matrix at its internal drain or source node. Such devices are built from two instances of W = 3 um instead.
- nfet_01v8_lvt is binned on the total width, and above 100 um no model is found. The auxiliary device and the dump follower are therefore repeated instances of at most 100 um.

Because the bins follow the total width, a device with nf = 4 does not carry four times the current of one finger at the same gate voltage. Every current ratio in the conveyor, mirror, trim and vcm cells is now set by a count of identical instances.
