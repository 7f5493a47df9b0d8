source layout/drawing.tcl

# CELL
crashbackups stop
drc off
cellname create lanca_mirror
load lanca_mirror

set x -2
foreach net {vss vdd min out en range ib enb rangeb nb nbr vc vcr gr pd vpc} {
    set trunk($net) $x
    set x [expr {$x - 1.5}]
}

# NMOS CURRENT SOURCES
# Units of W/L 1/20 in pairs: the bias diode (ib), the cascode bias reference (vc) and the pedestal
# (pd). Each group has its centroid at the array's centre. The three range-0 pedestal units (nbr)
# cannot be placed symmetrically, so they sit as near the centre as the pairs allow.
set base 0
foreach pairs {
    {ib ib ib vc nb nb pd nbr nb}
    {pd nbr nb vc nb nb ib ib ib}
    {pd nb nb vc nb nb ib ib ib}
    {ib ib ib vc nb nb pd nbr nb}
} {
    row $base vss 1 {vss ib nb nbr vc pd}
    close_row [units nfet_01v8 1 20 1 $pairs]
    set base [expr {$top + 2}]
}

# CONTROL INVERTERS, BIAS SWITCHES AND PEDESTAL CASCODE
# Mpc and Mpu sit side by side, so that pd follows the stack of Mpu and Mpl. The range 1 cascode
# gate switch is an NMOS here, because vc is too low for a PMOS switch at slow_cold.
row $base vss 10 {en enb range rangeb ib nb nbr vc vcr vpc pl out pd}
strip nfet_01v8 0.5 0.15 1 en {enb vss}
strip nfet_01v8 0.5 0.15 3 range {rangeb vss}
strip nfet_01v8 1 0.5 5 en {ib nb}
strip nfet_01v8 1 0.5 7 enb {nb vss}
strip nfet_01v8 1 0.5 9 rangeb {nb nbr}
strip nfet_01v8 1 0.5 11 range {nbr vss}
strip nfet_01v8 1 0.5 13 range {vc vcr}
strip nfet_01v8_lvt 4 1 15 vpc {out pd}
strip nfet_01v8_lvt 4 1 18 vpc {vpc pl}
close_row [strip nfet_01v8_lvt 10 5 21.5 pl {vss pl vss pl vss}]

# PMOS SWITCHES AND CASCODE BIAS
# Mcb0 and its copy Mpbp share their source stripe.
row [expr {$top + 3}] vdd 1 {en enb range rangeb vc vcr min gr vpc}
strip pfet_01v8 1 0.15 1 en {enb vdd}
strip pfet_01v8 1 0.15 3 range {rangeb vdd}
strip pfet_01v8 1 0.5 5 en {vc vdd}
strip pfet_01v8 1 0.5 7 range {vcr vdd}
strip pfet_01v8 1 0.5 9 en {min vdd}
strip pfet_01v8 1 0.5 11 rangeb {min gr}
strip pfet_01v8 1 0.5 13 range {gr vdd}
close_row [strip pfet_01v8_lvt 1 12 15.5 vc {vc vdd vpc}] 1

# MIRROR UNITS AND THEIR CASCODES
# The output unit sits in the middle of the four input units, a dummy closes each end, and every
# unit has its cascode on its right. A unit is four fingers in series on shared diffusion, with
# its three inner stripes left unconnected. The drain of each unit reaches its cascode on a shared
# track.
row [expr {$top + 3}] vdd 16 {{a0 a1 a2 a3 ao} min gr vc vcr out}
strip pfet_01v8_lvt 16 16 1 vdd {vdd vdd}
set x 19.5
foreach {unit cascode} {{gr a1} {vcr min} {min a0} {vc min} {min ao} {vc out} {gr a2} {vcr min} {gr a3} {vcr min}} {
    lassign $unit gate drain
    set right [strip pfet_01v8_lvt 16 16 $x $gate [list vdd - - - $drain]]
    set right [strip pfet_01v8_lvt 8 1 [expr {$right + 1.5}] [lindex $cascode 0] [list $drain [lindex $cascode 1]]]
    set x [expr {$right + 1.9}]
}
close_row [strip pfet_01v8_lvt 16 16 $x vdd {vdd vdd}] 1

# TRUNKS AND PINS
trunks
foreach net {vdd vss min out range en ib} {
    pin $net
}

# a0 is labelled on its track too, because the mirror bench probes the unit's drain.
set x [tcl::mathfunc::min {*}$hooks(a0)]
box values ${x}um [expr {$track(a0) - 0.2}]um [expr {$x + 0.2}]um [expr {$track(a0) + 0.2}]um
label a0 c m3
gds write build/layout/lanca_mirror.gds
quit -noprompt
