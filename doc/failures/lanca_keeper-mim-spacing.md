# Keeper: metal3 beside the output capacitor

The first drawing of the keeper failed DRC at its 1 pF MIM capacitor. The out track and a via stack on the vss rail ended within 0.4 um of the capacitor's bottom plate, while the kit wants 1.34 um (Magic, capm.11) and 1.2 um (KLayout, capm.2b) between a bottom plate and unrelated metal3. The via stacks at the trunks also left metal3 pads under the 0.24 um2 minimum area.

Both plates are now reached on metal4: the top plate by a tab from the out track, which ends 1.46 um from the plate, and the bottom plate by the kit's own contact strip, extended down to a stack on the vss rail. Every stack on a trunk gets a metal3 pad of 0.6 um square. The same rules set the 3 um gap between the hold path's switches and Chold.
