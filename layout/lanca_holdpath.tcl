source layout/drawing.tcl

# CELL
crashbackups stop
drc off
cellname create lanca_holdpath
load lanca_holdpath

set x -2
foreach net {vss vdd m sel track selb trackb s keep v1 v2 byp wdump} {
    set trunk($net) $x
    set x [expr {$x - 1.5}]
}
set trunk(we) 20
set trunk(vhold) 22

# NMOS ROW
row 0 vss 10 {sel track selb trackb s m keep v1 v2 byp we wdump}
strip nfet_01v8 0.5 0.15 1 sel {selb vss}
strip nfet_01v8 0.5 0.15 3 track {trackb vss}
strip nfet_01v8 2 0.15 5 selb {s v1}
strip nfet_01v8 2 0.15 7 sel {s v2}
strip nfet_01v8 2 0.15 9 track {m s}
strip nfet_01v8 1 0.15 11 trackb {m keep}
close_row [strip nfet_01v8 10 0.15 13 byp {we wdump we wdump we wdump we wdump we}]

# PMOS ROW ON VDD
row 24.5 vdd 4 {sel track selb trackb s m keep v1 v2}
strip pfet_01v8 1 0.15 1 sel {selb vdd}
strip pfet_01v8 1 0.15 3 track {trackb vdd}
strip pfet_01v8 4 0.15 5 sel {s v1}
strip pfet_01v8 4 0.15 7 selb {s v2}
strip pfet_01v8 4 0.15 9 trackb {m s}
close_row [strip pfet_01v8 2 0.15 11 track {m keep}] 1

# SB IN ITS OWN WELL ON THE MIDDLE NODE
# The keeper holds m within a few mV of vhold, so the only junction on vhold sees almost no voltage.
# Its drain has no metal1 over the stripe and leaves sideways on local interconnect, so that no wire
# of vhold runs beside or across the gate wiring. trackb swings the full supply, and each 0.1 fF
# between the two puts 4 uV on Chold.
row 40.5 m 1 {trackb vhold}
set right [strip pfet_01v8_lvt 1 0.35 1 trackb {m -} {viasrc 0}]
rect li 1.70 41.6 3.2 41.8
box values 2.95um 41.615um 3.12um 41.785um
sky130::mcon_draw
via via1 3.1 41.7
rise vhold 3.1 41.7
close_row $right 1

# HOLD CAPACITOR
# 36 units of 26.17 um square make the 157 um square of the schematic. The kit joins the units of a
# column only, so metal4 bars join the columns, the top plates (vhold) below the array and the bottom
# plates (we) above it. Metal3 must keep 1.34 um from the bottom plates, so both nets reach the
# switches on metal4.
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 26.17 l 26.17 nx 6 ny 6]
box values 0 0 0 0
getcell $cap child 0 0 parent 112.1um 86um
rect m4 21.7 1.2 199 2.0
rect m4 19.7 170.0 199 170.8
for {set column 0} {$column < 6} {incr column} {
    set left [expr {112.1 + ($column - 3) * 29.23 + 0.6}]
    rect m4 [expr {$left + 1}] 1.2 [expr {$left + 25}] 3.0
    rect m4 [expr {$left + 27.51}] 169.0 [expr {$left + 28.03}] 170.8
}
lappend trunk(ends,vhold) 1.6
lappend trunk(ends,we) 170.4

# TRUNKS AND PINS
trunks
foreach net {vdd vss v1 v2 sel track byp vhold keep we wdump} {
    pin $net
}
gds write build/layout/lanca_holdpath.gds
quit -noprompt
