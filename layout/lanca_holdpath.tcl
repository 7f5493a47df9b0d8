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
