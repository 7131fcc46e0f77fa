# Helpers shared by the driver's two halves, all in um, and the columns where their nets
# cross between the halves (the NMOS half's top edge, the PMOS half's bottom edge), so that
# the two placed at one origin join as the one-piece driver did.

proc snap {v} {
    return [format %.3f [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# one kit device, its lower-left corner at (x, y); returns its box
proc device {kind name x y turn args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}[dict merge [sg13g2::${kind}_defaults] $args]
    select cell $name
    if {$turn} {rotate 90}
    return [device_move $name $x $y]
}

proc device_move {name x y} {
    select cell $name
    move to [snap $x]um [snap $y]um
    select cell $name
    return [box values]
}

proc mos_move {dev name x y} {
    lassign [device_move $name $x $y] x1 y1 x2 y2
    return [dict merge $dev [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}]]]
}

# A MOS device with its guard ring. The fingers run up, and the drain or source strip k
# sits at cx + (k - nf/2) * pitch, strip 0 being a drain. The ring's Metal2 sides lie
# ring um inside the device box.
proc mos {kind name x y w l nf ring {cover 100}} {
    set bounds [device $kind $name $x $y 0 w $w l $l nf $nf guard 1 conn_gates 1 \
        doports 0 viagl 100 viagr 100 viasrc $cover viadrn $cover]
    lassign $bounds x1 y1 x2 y2
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 nf $nf w $w \
        pitch [expr {$l + 0.38}] ring $ring \
        cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}]]
}

proc strip {dev k} {
    dict with dev {return [expr {$cx + ($k - $nf / 2.0) * $pitch}]}
}

proc first_strip {dev} {return [strip $dev 0]}
proc last_strip {dev} {return [strip $dev [dict get $dev nf]]}
proc ring_left {dev} {return [expr {[dict get $dev x1] + [dict get $dev ring]}]}
proc ring_right {dev} {return [expr {[dict get $dev x2] - [dict get $dev ring]}]}

# strap bands, above and below the middle of the fingers
proc band {dev side} {
    dict with dev {
        if {$side eq "top"} {
            return [list [expr {$cy + 0.3}] [expr {$cy + $w / 2.0 - 0.1}]]
        }
        return [list [expr {$cy - $w / 2.0 + 0.1}] [expr {$cy - 0.3}]]
    }
}

# gate bus (Metal2) above or below the fingers
proc gate_bus {dev side} {
    dict with dev {
        set y [expr {$w / 2.0 + 0.22}]
        if {$side eq "top"} {return [expr {$cy + $y}]}
        return [expr {$cy - $y}]
    }
}

# Metal3 over the drains (parity 0) or sources (parity 1), Via2 on each strip
proc strap {dev side parity {rings 0}} {
    lassign [band $dev $side] y1 y2
    set x1 [expr {[first_strip $dev] - 0.3}]
    set x2 [expr {[last_strip $dev] + 0.3}]
    if {$rings} {
        set x1 [expr {[ring_left $dev] - 0.3}]
        set x2 [expr {[ring_right $dev] + 0.3}]
    }
    rect metal3 $x1 $y1 $x2 $y2
    for {set k $parity} {$k <= [dict get $dev nf]} {incr k 2} {
        set x [strip $dev $k]
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
    if {$rings} {
        foreach x [list [ring_left $dev] [ring_right $dev]] {
            rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
        }
    }
}

# via stack from a resistor head (Metal2) up to Metal4 or Metal5
proc head_stack {x y top} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$top eq "metal5"} {
        rect metal4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc port_label {name index layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make $index
}

# strap size across and along the current, which runs along x or "up"
proc report {name layers run x1 y1 x2 y2} {
    set across [expr {$y2 - $y1}]
    set along [expr {$x2 - $x1}]
    if {$run eq "up"} {lassign [list $along $across] across along}
    puts [format "strap %-4s %-22s width %6.2f um  length %6.2f um" $name $layers $across $along]
}

# join columns
set in_column {1.28 24.68}
set n1_column {0.98 24.98}
set gate_column {35.91 46.29}
set out_column {113.46 116.36}
set vor_column {107.52 116.36}

# Flatten before writing: Magic draws the n-well and thick oxide per cell, and only in one
# cell do the neighbouring devices' areas merge. Magic writes the GDS even where a via region
# has no room for its cuts, so the GDS is removed then.
proc write_cell {cell} {
    select top cell
    flatten $cell
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "cell %.2f x %.2f um, from (%.2f, %.2f) to (%.2f, %.2f)" \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1 $x2 $y2]
    gds write build/gds/$cell.gds
    if {[feedback count] > 0} {
        puts "$cell: [feedback count] CIF errors, GDS removed"
        file delete build/gds/$cell.gds
    }
}
