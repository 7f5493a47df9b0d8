# DRAWING HELPERS
# Lengths are in um. A strip is one kit device of nf fingers on shared diffusion. Its gates name the
# net of each finger (a single name for a common gate), its nets the net of each of the nf + 1
# stripes. Stripes on the row's rail drop to the tap below, and a stripe named - is left to the
# caller. Other stripes and the gates rise on metal2 to their net's metal3 track above the row, and
# each track runs to its net's metal4 trunk. extra holds more parameters for the kit's generator.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x y} {
    set h [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    sky130::${kind}_draw
}

proc rise {net x y} {
    global track hooks
    set top $track($net)
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $top
    via via2 $x $top
    lappend hooks($net) $x
}

proc strip {model w l x gates nets {extra {}}} {
    global row
    lassign $row base rail
    set pmos [string match p* $model]
    set nf [expr {[llength $nets] - 1}]
    set drawn [expr {$nf > 1 && $l < 0.185 ? 0.19 : $l}]
    set pitch [expr {$drawn + 0.29}]
    set y0 [expr {$base + 0.7 + $w / 2.0}]
    set pad [expr {$y0 + $w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set right [expr {$x + $nf * $pitch + 0.29}]

    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 0 topc 1 botc 0 min_allc 0 {*}$extra]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {($x + $right) / 2.0}]um [expr {$y0 + ($pmos ? 0.18 : 0.155)}]um

    box values ${x}um [expr {$base - 0.085}]um ${right}um [expr {$base + 0.085}]um
    paint [expr {$pmos ? "nsc" : "psc"}]
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint [expr {$pmos ? "nsd" : "psd"}]
    box grow e -0.12um
    box grow w -0.12um
    sky130::mcon_draw

    # Vias on neighbouring stripes closer than 0.8 um are staggered.
    set k 0
    foreach net $nets {
        set xs [expr {$x + 0.145 + $k * $pitch}]
        set yv [expr {$y0 + $w / 2.0 - 0.15 - ($pitch < 0.8 && $k % 2 ? 0.45 : 0)}]
        incr k
        if {$net eq $rail} {
            rect m1 [expr {$xs - 0.115}] $base [expr {$xs + 0.115}] [expr {$y0 - $w / 2.0 + 0.01}]
        } elseif {$net ne "-"} {
            via via1 $xs $yv
            rise $net $xs $yv
        }
    }

    if {[llength $gates] == 1} {
        set half [expr {max($l / 2.0, 0.165)}]
        set first [expr {$x + 0.29 + $drawn / 2.0}]
        set last [expr {$first + ($nf - 1) * $pitch}]
        rect poly [expr {$first - $half}] [expr {$pad - 0.165}] [expr {$last + $half}] [expr {$pad + 0.165}]
        rect li [expr {$first - $half}] [expr {$pad - 0.085}] [expr {$last + $half}] [expr {$pad + 0.085}]
        rect m1 [expr {$x - 0.7}] [expr {$pad - 0.115}] [expr {$last + $half}] [expr {$pad + 0.115}]
        if {$gates eq $rail} {
            rect m1 [expr {$x - 0.7}] $base [expr {$x - 0.4}] [expr {$pad + 0.115}]
        } else {
            rect m1 [expr {$x - 0.7}] $pad [expr {$x - 0.4}] [expr {$pad + 0.58}]
            via via1 [expr {$x - 0.55}] [expr {$pad + 0.45}]
            rise $gates [expr {$x - 0.55}] [expr {$pad + 0.45}]
        }
    } else {
        set i 0
        foreach net $gates {
            set xf [expr {$x + 0.29 + $drawn / 2.0 + $i * $pitch}]
            rect m1 [expr {$xf - 0.15}] $pad [expr {$xf + 0.15}] [expr {$pad + 0.58}]
            via via1 $xf [expr {$pad + 0.45}]
            rise $net $xf [expr {$pad + 0.45}]
            incr i
        }
    }
    return $right
}

# A row: tap centre line, rail net, width of its widest device and its tracks from the bottom up.
proc row {base rail tallest nets} {
    global row track hooks top
    set row [list $base $rail $tallest]
    array unset hooks
    set y [expr {$base + 0.7 + $tallest + 1.5}]
    foreach net $nets {
        set track($net) $y
        set top [expr {$y + 0.2}]
        set y [expr {$y + 0.9}]
    }
}

# Tracks of the row just drawn, from their trunks to their last riser, the rail to its trunk, and
# for PMOS the n-well.
proc close_row {right {well 0}} {
    global row track hooks trunk
    lassign $row base rail tallest
    foreach net [array names hooks] {
        set left [expr {[tcl::mathfunc::min {*}$hooks($net)] - 0.2}]
        set end [expr {[tcl::mathfunc::max {*}$hooks($net)] + 0.2}]
        if {[info exists trunk($net)]} {
            set left [expr {min($left, $trunk($net) - 0.3)}]
            set end [expr {max($end, $trunk($net) + 0.3)}]
        }
        rect m3 $left [expr {$track($net) - 0.2}] $end [expr {$track($net) + 0.2}]
        if {[info exists trunk($net)]} {
            via via3 $trunk($net) $track($net)
            lappend trunk(ends,$net) $track($net)
        }
    }
    rect m1 [expr {$trunk($rail) - 0.3}] [expr {$base - 0.2}] $right [expr {$base + 0.2}]
    foreach kind {via1 via2 via3} {
        via $kind $trunk($rail) $base
    }
    rect m3 [expr {$trunk($rail) - 0.3}] [expr {$base - 0.3}] [expr {$trunk($rail) + 0.3}] [expr {$base + 0.3}]
    lappend trunk(ends,$rail) $base
    if {$well} {
        rect nwell 0 [expr {$base - 0.6}] [expr {$right + 0.6}] [expr {$base + $tallest + 1.6}]
    }
}

proc trunks {} {
    global trunk
    foreach key [array names trunk ends,*] {
        set net [string range $key 5 end]
        set ends $trunk($key)
        rect m4 [expr {$trunk($net) - 0.3}] [expr {[tcl::mathfunc::min {*}$ends] - 0.3}] [expr {$trunk($net) + 0.3}] [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
    }
}

proc pin {net} {
    global trunk
    set y [tcl::mathfunc::min {*}$trunk(ends,$net)]
    box values [expr {$trunk($net) - 0.3}]um [expr {$y - 0.3}]um [expr {$trunk($net) + 0.3}]um [expr {$y + 0.3}]um
    label $net c m4
}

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
