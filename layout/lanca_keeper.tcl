source layout/drawing.tcl

# CELL
crashbackups stop
drc off
cellname create lanca_keeper
load lanca_keeper

set x -2
foreach net {vss vdd ts in out en ib enb vbn vcn f1 f2 o1} {
    set trunk($net) $x
    set x [expr {$x - 1.5}]
}

# NMOS ROW
# MN1 and MN2 share their source between dummies, and MCN1 and MCN2 sit side by side.
row 0 vss 2 {f1 f2 vbn vcn o1 out enb en}
strip nfet_01v8 0.5 0.15 1 en {enb vss}
strip nfet_01v8 0.5 0.15 3 enb {vbn vss}
strip nfet_01v8 2 8 5 vss {vss vss}
strip nfet_01v8 2 8 15 vbn {f1 vss f2}
strip nfet_01v8 2 8 34 vss {vss vss}
strip nfet_01v8 2 1 44 vcn {o1 f1}
strip nfet_01v8 2 1 47 vcn {out f2}
strip nfet_01v8 1 8 50 vbn {vbn vss}
close_row [strip nfet_01v8 0.42 15 60 vcn {vcn vss}]

# PMOS ROW ON VDD
# MP1 and MP2 share their source between dummies.
row 12.5 vdd 4 {ib ts vbn vcn o1 out enb en}
strip pfet_01v8 1 0.15 1 en {enb vdd}
strip pfet_01v8 1 0.15 3 en {ib vdd}
strip pfet_01v8 4 4 5 ib {ib vdd}
strip pfet_01v8 2 4 12 ib {ts vdd}
strip pfet_01v8 1 4 19 ib {vbn vdd}
strip pfet_01v8 1 4 26 ib {vcn vdd}
strip pfet_01v8_lvt 1 4 33 vdd {vdd vdd}
strip pfet_01v8_lvt 1 4 40 o1 {o1 vdd out}
close_row [strip pfet_01v8_lvt 1 4 51 vdd {vdd vdd}] 1

# INPUT PAIR IN ITS OWN WELL ON TS
# Common centroid: M1 M1 M2 M2 M2 M2 M1 M1, a dummy at each end, drains paired on shared stripes.
row 27 ts 10 {ts in out f1 f2}
close_row [strip pfet_01v8_lvt 10 4 1 {ts in in out out out out in in ts} {ts ts f1 ts f2 ts f2 ts f1 ts ts}] 1

# OUTPUT CAPACITOR
# Metal3 must keep 1.34 um from the bottom plate, so both plates are reached on metal4. The top plate
# takes a tab from the out track of the NMOS row, and the bottom plate's own contact strip is extended
# down to a stack on the vss rail.
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
box values 0 0 0 0
getcell $cap child 0 0 parent 90um 11.5um
rect m3 47 8.5 76.6 8.9
via via3 76.4 8.7
rect m4 76.1 8.4 78.6 9.0
rect m1 75.2 -2.2 101.9 -1.8
rect m1 75.2 -2.2 75.6 0.2
rect m4 101.43 -2.3 101.91 1.0
foreach kind {via1 via2 via3} {
    via $kind 101.67 -2.0
}
rect m3 101.37 -2.3 101.97 -1.7

# TRUNKS AND PINS
trunks
foreach net {vdd vss in out en ib} {
    pin $net
}
gds write build/layout/lanca_keeper.gds
quit -noprompt
