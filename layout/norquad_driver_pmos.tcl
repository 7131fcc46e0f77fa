# norquad_driver_pmos layout: inverter 1's and 2's PMOS in one n-well on VOR

drc off
units microns
load norquad_driver_pmos_parts

# geometry helpers, all in um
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

# Join columns: where IN, N1, OUT and VOR meet the bottom edge, which faces the NMOS half.
# norquad_driver_nmos has the same columns on its top edge, so the two halves placed at
# one origin join as the one-piece driver did. OUT and VOR also run out to the right edge
# (x = 116.36 um, the NMOS half's width) beside the n-well.
set in_column {1.28 24.68}
set n1_column {0.98 24.98}
set gate_column {35.91 46.29}
set out_column {113.46 116.36}
set vor_column {107.52 116.36}
set width 116.36

# the PMOS pair in one n-well, 2 um above the NMOS half's devices
# The ring sides lie 0.77 um inside a PMOS box (n-well).
set pmos_y 13.1
set mp1 [mos sg13_hv_pmos mp1 0 $pmos_y 20 0.4 30 0.77]
set mp2 [mos sg13_hv_pmos mp2 [dict get $mp1 x2] $pmos_y 20 0.4 100 0.77]
set edge_y $pmos_y
set arm_y [expr {$edge_y + 0.5}]

# VOR: PMOS sources and the n-well ring, Metal3 to Metal5 across the row, Metal5 down
# to the edge. Inverter 2 draws about 0.5 A from it for a few hundred ps while it charges
# the BigFET gates.
strap $mp1 top 1 1
strap $mp2 top 1 1
lassign [band $mp1 top] vor_y1 vor_y2
set vor_x1 [expr {[ring_left $mp1] - 0.3}]
rect metal3 [ring_left $mp1] $vor_y1 [ring_right $mp2] $vor_y2
rect metal4 $vor_x1 $vor_y1 $width $vor_y2
rect metal5 $vor_x1 $vor_y1 $width $vor_y2
rect via3 [first_strip $mp1] [expr {$vor_y1 + 0.1}] [last_strip $mp2] [expr {$vor_y2 - 0.1}]
rect via4 [first_strip $mp1] [expr {$vor_y1 + 0.1}] [expr {$width - 0.2}] [expr {$vor_y2 - 0.1}]
rect metal5 [lindex $vor_column 0] $edge_y [lindex $vor_column 1] $vor_y2

# OUT: inverter 2's drains, Metal3 and Metal4 under the VOR strap, Metal4 down to the edge
# beside the n-well
strap $mp2 bottom 0
lassign [band $mp2 bottom] out_y1 out_y2
rect metal4 [expr {[first_strip $mp2] - 0.3}] $out_y1 $width $out_y2
rect via3 [first_strip $mp2] [expr {$out_y1 + 0.1}] [last_strip $mp2] [expr {$out_y2 - 0.1}]
rect metal4 [lindex $out_column 0] $edge_y [lindex $out_column 1] $out_y2

# N1: inverter 1's drains, Metal4 down to the edge
strap $mp1 bottom 0
lassign [band $mp1 bottom] n1_y1 n1_y2
lassign $n1_column n1_x1 n1_x2
rect metal4 $n1_x1 $edge_y $n1_x2 $n1_y2
rect via3 [expr {$n1_x1 + 0.1}] [expr {$n1_y1 + 0.1}] [expr {$n1_x2 - 0.1}] [expr {$n1_y2 - 0.1}]

# gates: Metal2 from each gate bus down to the edge, IN on MP1 and N1 on MP2
set gate_y2 [expr {[gate_bus $mp1 bottom] + 0.145}]
rect metal2 [lindex $in_column 0] $edge_y [lindex $in_column 1] $gate_y2
rect metal2 [lindex $gate_column 0] $edge_y [lindex $gate_column 1] $gate_y2

# N1 arm over to MP2's gate, along the bottom edge over the ring
set arm_x [expr {[lindex $gate_column 0] + 4.0}]
rect metal4 $n1_x2 $edge_y [expr {$arm_x + 0.5}] [expr {$arm_y + 0.5}]
rect metal3 [expr {$arm_x - 0.5}] $edge_y [expr {$arm_x + 0.5}] [expr {$arm_y + 0.5}]
rect via3 [expr {$arm_x - 0.3}] [expr {$arm_y - 0.3}] [expr {$arm_x + 0.3}] [expr {$arm_y + 0.3}]
rect via2 [expr {$arm_x - 0.3}] [expr {$arm_y - 0.3}] [expr {$arm_x + 0.3}] [expr {$arm_y + 0.3}]

# ports, IN, N1 and OUT on the bottom edge
set label_y [expr {$edge_y + 0.5}]
port_label VOR 1 metal5 [first_strip $mp2] $vor_y1 [last_strip $mp2] $vor_y2
port_label IN 2 metal2 [lindex $in_column 0] $edge_y [lindex $in_column 1] $label_y
port_label N1 3 metal4 $n1_x1 $edge_y $n1_x2 $label_y
port_label OUT 4 metal4 [lindex $out_column 0] $edge_y [lindex $out_column 1] $label_y

# strap sizes
report VOR metal3+metal4+metal5 along $vor_x1 $vor_y1 $width $vor_y2
report VOR metal5 up [lindex $vor_column 0] $edge_y [lindex $vor_column 1] $vor_y2
report OUT metal3+metal4 along [expr {[first_strip $mp2] - 0.3}] $out_y1 $width $out_y2
report OUT metal4 up [lindex $out_column 0] $edge_y [lindex $out_column 1] $out_y2
report N1 metal4 up $n1_x1 $edge_y $n1_x2 $n1_y2

# Flatten before writing: Magic draws the n-well and thick oxide per cell, and only in
# one cell do the neighbouring devices' areas merge.
select top cell
flatten norquad_driver_pmos
load norquad_driver_pmos
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cell %.2f x %.2f um, from (%.2f, %.2f) to (%.2f, %.2f)" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1 $x2 $y2]
gds write build/gds/norquad_driver_pmos.gds

# Magic writes the GDS even where a via region has no room for its cuts: remove it then.
if {[feedback count] > 0} {
    puts "norquad_driver_pmos: [feedback count] CIF errors, GDS removed"
    file delete build/gds/norquad_driver_pmos.gds
}
quit -noprompt
