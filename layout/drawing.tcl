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
# Nets grouped in braces share one track, so they must not overlap along it.
proc row {base rail tallest nets} {
    global row track hooks top
    set row [list $base $rail $tallest]
    array unset hooks
    set y [expr {$base + 0.7 + $tallest + 1.5}]
    foreach group $nets {
        foreach net $group {
            set track($net) $y
        }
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

    # Latch-up rules want a tap within 15 um of all diffusion, so a row of wide devices gets a second
    # tap above its gate contacts. It reaches its rail through the substrate or the well alone.
    set height [expr {$tallest + 1.6}]
    if {$tallest > 13} {
        set y [expr {$base + $tallest + 1.7}]
        box values 1um [expr {$y - 0.085}]um ${right}um [expr {$y + 0.085}]um
        paint [expr {$well ? "nsc" : "psc"}]
        box grow e 0.08um
        box grow w 0.08um
        paint li
        box grow e 0.04um
        box grow w 0.04um
        paint [expr {$well ? "nsd" : "psd"}]
        set height [expr {$tallest + 2.2}]
    }
    if {$well} {
        rect nwell 0 [expr {$base - 0.6}] [expr {$right + 0.6}] [expr {$base + $height}]
    }
}

# A strip of current-source units. Each pair of fingers shares its drain stripe between two rail
# stripes (pairs: drain, gate of the left finger, gate of the right one), and a dummy on the rail
# closes each end unless a single finger (drain, gate) ends the strip.
proc units {model w l x pairs {single {}}} {
    global row
    set rail [lindex $row 1]
    set gates [list $rail]
    set nets [list $rail $rail]
    foreach {drain left right} $pairs {
        lappend gates $left $right
        lappend nets $drain $rail
    }
    if {$single eq ""} {
        lappend gates $rail
        lappend nets $rail
    } else {
        lappend gates [lindex $single 1]
        lappend nets [lindex $single 0]
    }
    return [strip $model $w $l $x $gates $nets]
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
