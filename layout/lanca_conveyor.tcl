source layout/drawing.tcl

# CELL
crashbackups stop
drc off
cellname create lanca_conveyor
load lanca_conveyor

set x -2
foreach net {vss vdd win wdump mout ga xr fbs step en range ib enb stepb rangeb nb nbr nstep pb pbr} {
    set trunk($net) $x
    set x [expr {$x - 1.5}]
}

# CONTROL INVERTERS AND BIAS SWITCHES
row 0 vss 1 {en enb step stepb range rangeb ib nb nbr nstep}
strip nfet_01v8 0.5 0.15 1 en {enb vss}
strip nfet_01v8 0.5 0.15 3 step {stepb vss}
strip nfet_01v8 0.5 0.15 5 range {rangeb vss}
strip nfet_01v8 1 0.5 7 en {ib nb}
strip nfet_01v8 1 0.5 9 enb {nb vss}
strip nfet_01v8 1 0.5 11 range {nb nbr}
strip nfet_01v8 1 0.5 13 rangeb {nbr vss}
strip nfet_01v8 1 0.5 15 step {nb nstep}
close_row [strip nfet_01v8 1 0.5 17 stepb {nstep vss}]

# DUMP FOLLOWER, STEP SINK, INPUT CASCODE AND ITS REPLICA
row [expr {$top + 2}] vss 25 {nstep step wdump fbs win mout xr ga vdd}
strip nfet_01v8_lvt 25 0.6 1 ga [concat [lrepeat 30 vdd fbs] vdd]
strip nfet_01v8 10 1 57 nstep {vss wdump vss wdump vss}
strip nfet_01v8 10 0.15 64 step [concat [lrepeat 5 fbs wdump] fbs]
strip nfet_01v8_lvt 5 1 71 ga {win mout win}
strip nfet_01v8_lvt 4.5 1 76 ga {xr ga}
close_row [strip nfet_01v8_lvt 5 1 80 ga [concat [lrepeat 5 vdd wdump] vdd]]

# AUXILIARY AMPLIFIER AND REPLICA
# Ten pairs of Maux fingers and six of Mrep, interdigitated symmetrically about the centre.
row [expr {$top + 2}] vss 10 {vss ga xr win}
set aux {ga win win}
set rep {xr xr xr}
close_row [units nfet_01v8_lvt 10 5 1 [concat $aux $rep $aux $aux $rep $aux $rep $aux $aux $rep $aux $rep $aux $aux $rep $aux]]

# LOOP COMPENSATION
row [expr {$top + 2}] vss 10 {ga}
close_row [strip nfet_01v8 10 20 1 ga [lrepeat 11 vss]]
row [expr {$top + 2}] vss 10 {ga}
close_row [strip nfet_01v8 10 20 1 ga [lrepeat 11 vss]]

# NMOS CURRENT SOURCES
# Units of W/L 1/20 in pairs. The bias diode, the sinks at win, the replica sinks and the reference
# of the PMOS side fill the three middle strips, and the dump follower's sinks the three on each side.
foreach pairs {
    {wdump nb nb wdump nbr nbr wdump nbr nbr wdump nb nb}
    {wdump nb nb wdump nbr nbr wdump nbr nbr wdump nbr nbr}
    {wdump nb nb wdump nbr nbr wdump nbr nbr wdump nb nb}
    {win nbr nbr win nb nb ib ib ib win nbr nbr}
    {xr nb nb pb nb nb pb nb nb xr nbr nbr}
    {win nbr nbr ib ib ib win nb nb wdump nbr nbr}
    {wdump nb nb wdump nbr nbr wdump nbr nbr wdump nb nb}
    {wdump nb nb wdump nbr nbr wdump nbr nbr wdump nbr nbr}
    {wdump nb nb wdump nbr nbr wdump nbr nbr wdump nb nb}
} {
    set drains {}
    foreach {drain left right} $pairs {
        lappend drains $drain
    }
    row [expr {$top + 2}] vss 1 [concat {vss nb nbr ib} [lsort -unique $drains]]
    if {[lindex $pairs 0] eq "xr"} {
        close_row [units nfet_01v8 1 20 1 $pairs {xr nbr}]
    } else {
        close_row [units nfet_01v8 1 20 1 $pairs]
    }
}

# PMOS CONTROL INVERTERS AND SWITCHES
row [expr {$top + 3}] vdd 1 {en step range rangeb stepb enb pb pbr}
strip pfet_01v8 1 0.15 1 en {enb vdd}
strip pfet_01v8 1 0.15 3 step {stepb vdd}
strip pfet_01v8 1 0.15 5 range {rangeb vdd}
strip pfet_01v8 1 0.5 7 en {pb vdd}
strip pfet_01v8 1 0.5 9 rangeb {pb pbr}
close_row [strip pfet_01v8 1 0.5 11 range {pbr vdd}] 1

# PMOS CURRENT SOURCES
# Units of W/L 1/8, the auxiliary amplifier's load (ga) interleaved with the replica's source (xr).
foreach {pairs single} {
    {ga pb pb xr pb pb ga pb pb ga pb pb xr pb pb ga pb pb} {xr pb}
    {ga pb pb xr pb pb pb pb pb ga pbr pbr xr pb pb ga pb pb} {ga pbr}
    {ga pb pb xr pb pb ga pb pb pb pb pb xr pb pb ga pb pb} {}
    {ga pb pb ga pb pb xr pb pb ga pb pb ga pb pb} {}
} {
    row [expr {$top + 3}] vdd 1 {vdd pb pbr ga xr}
    close_row [units pfet_01v8_lvt 1 8 1 $pairs $single] 1
}

# TRUNKS AND PINS
# ga is labelled too, because the loop benches probe it.
trunks
foreach net {vdd vss win wdump mout step en range ib ga} {
    pin $net
}
gds write build/layout/lanca_conveyor.gds
quit -noprompt
