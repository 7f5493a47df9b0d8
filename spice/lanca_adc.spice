.subckt lanca_adc vdd vss in dump vcm iref refpos refneg rst inten en ibint ibcmp comp
xint vdd vss in dump sum sum rst inten intout vcm en ibint lanca_integrator
xref vdd vss iref sum sum refpos refneg en lanca_reference
xcmp vdd vss intout vcm comp en ibcmp lanca_comparator
.ends lanca_adc
