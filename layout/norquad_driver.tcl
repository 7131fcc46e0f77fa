# norquad_driver layout: inverter 1, inverter 2, the N1 pull-up and the OUT pull-down

drc off
units microns
load norquad_driver_parts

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

# rows, bottom up: RPU, RPD, the NMOS pair, the PMOS pair in one n-well
set rpu_length 100
set rpd_length 115
set rpd [device rppd rpd 0.5 2.0 1 w 1 l $rpd_length guard 0 bar 0 doports 0]
set width [lindex $rpd 2]
set rpu [device rppd rpu 0 0 1 w 1 l $rpu_length guard 0 bar 0 doports 0]
set rpu [device_move rpu [expr {$width - ([lindex $rpu 2] - [lindex $rpu 0])}] 0]

# NMOS in 5 um fingers. Their drain and source Metal2 covers 90 % of the finger only:
# at full length it ends 0.1 um from the gate bus, below the Metal2 spacing.
# The ring sides lie 0.46 um inside an NMOS box and 0.77 um inside a PMOS box (n-well).
set nmos_y [expr {[lindex $rpd 3] + 1.0}]
set mn1 [mos sg13_hv_nmos mn1 0 $nmos_y 5 0.45 40 0.46 90]
# boxes overlap a little to join the thick-oxide areas
set mn2 [mos sg13_hv_nmos mn2 [expr {[dict get $mn1 x2] - 0.2}] $nmos_y 5 0.45 60 0.46 90]

set pmos_y [expr {[dict get $mn1 y2] + 2.0}]
set mp1 [mos sg13_hv_pmos mp1 0 $pmos_y 20 0.4 30 0.77]
set mp2 [mos sg13_hv_pmos mp2 [dict get $mp1 x2] $pmos_y 20 0.4 100 0.77]

# VOR: PMOS sources and the n-well ring, Metal3 to Metal5 across the PMOS row.
# Inverter 2 draws about 0.5 A from it for a few hundred ps while it charges the BigFET gates.
strap $mp1 top 1 1
strap $mp2 top 1 1
lassign [band $mp1 top] vor_y1 vor_y2
set vor_x1 [expr {[ring_left $mp1] - 0.3}]
rect metal3 [ring_left $mp1] $vor_y1 [ring_right $mp2] $vor_y2
rect metal4 $vor_x1 $vor_y1 $width $vor_y2
rect metal5 $vor_x1 $vor_y1 $width $vor_y2
rect via3 [first_strip $mp1] [expr {$vor_y1 + 0.1}] [last_strip $mp2] [expr {$vor_y2 - 0.1}]
rect via4 [first_strip $mp1] [expr {$vor_y1 + 0.1}] [expr {$width - 0.2}] [expr {$vor_y2 - 0.1}]

# OUT: inverter 2's drains, Metal3 and Metal4 under the VOR strap, joined to MN2's drains
strap $mp2 bottom 0
strap $mn2 top 0
lassign [band $mp2 bottom] out_y1 out_y2
rect metal4 [expr {[first_strip $mp2] - 0.3}] $out_y1 $width $out_y2
rect via3 [first_strip $mp2] [expr {$out_y1 + 0.1}] [last_strip $mp2] [expr {$out_y2 - 0.1}]
lassign [band $mn2 top] link_y1 link_y2
set link_x1 [expr {[first_strip $mn2] + 12.0}]
set link_x2 [expr {[last_strip $mn2] + 0.3}]
rect metal4 $link_x1 $link_y1 $link_x2 $out_y1
rect via3 [expr {$link_x1 + 0.1}] [expr {$link_y1 + 0.1}] [expr {$link_x2 - 0.2}] [expr {$link_y2 - 0.1}]

# N1: inverter 1's drains, Metal4 down from MP1 to MN1 and over to inverter 2's gates
strap $mp1 bottom 0
strap $mn1 top 0
lassign [band $mp1 bottom] n1_y1 n1_y2
lassign [band $mn1 top] n1_low
set n1_x1 [expr {[first_strip $mp1] - 0.3}]
set n1_x2 [expr {[last_strip $mp1] + 0.3}]
rect metal4 $n1_x1 $n1_low $n1_x2 $n1_y2
rect via3 [expr {$n1_x1 + 0.1}] [expr {$n1_y1 + 0.1}] [expr {$n1_x2 - 0.1}] [expr {$n1_y2 - 0.1}]
rect via3 [expr {$n1_x1 + 0.1}] [expr {$n1_low + 0.1}] [expr {$n1_x2 - 0.1}] [expr {[lindex [band $mn1 top] 1] - 0.1}]

# gates: Metal2 across the gap between the rows
set gap_y1 [expr {[gate_bus $mn1 top] - 0.145}]
set gap_y2 [expr {[gate_bus $mp1 bottom] + 0.145}]
rect metal2 [first_strip $mp1] $gap_y1 [last_strip $mp1] $gap_y2
rect metal2 [first_strip $mn2] $gap_y1 [last_strip $mn2] $gap_y2
set arm_y [expr {([dict get $mn1 y2] + [dict get $mp1 y1]) / 2.0}]
set arm_x [expr {[first_strip $mn2] + 4.0}]
rect metal4 $n1_x2 [expr {$arm_y - 0.5}] [expr {$arm_x + 0.5}] [expr {$arm_y + 0.5}]
rect metal3 [expr {$arm_x - 0.5}] [expr {$arm_y - 0.5}] [expr {$arm_x + 0.5}] [expr {$arm_y + 0.5}]
rect via3 [expr {$arm_x - 0.3}] [expr {$arm_y - 0.3}] [expr {$arm_x + 0.3}] [expr {$arm_y + 0.3}]
rect via2 [expr {$arm_x - 0.3}] [expr {$arm_y - 0.3}] [expr {$arm_x + 0.3}] [expr {$arm_y + 0.3}]

# VSS: NMOS sources and guard rings
strap $mn1 bottom 1 1
strap $mn2 bottom 1 1
lassign [band $mn1 bottom] vss_y1 vss_y2
rect metal3 [ring_left $mn1] $vss_y1 [ring_right $mn2] $vss_y2

# resistor heads: Metal2, 0.19 um in from each end of the poly
set rpu_y [expr {([lindex $rpu 1] + [lindex $rpu 3]) / 2.0}]
set rpd_y [expr {([lindex $rpd 1] + [lindex $rpd 3]) / 2.0}]
set rpu_left [expr {[lindex $rpu 0] + 0.19}]
set rpd_left [expr {[lindex $rpd 0] + 0.19}]
set right_head [expr {$width - 0.19}]

# RPU: N1 on the left, VOR on the right down Metal5
head_stack $rpu_left $rpu_y metal4
rect metal4 [expr {$rpu_left - 1.5}] [expr {$rpu_y - 0.35}] [expr {$rpu_left + 1.5}] $n1_low
head_stack $right_head $rpu_y metal5
rect metal5 [expr {[dict get $mp2 x2] + 1.0}] [expr {$rpu_y - 0.35}] $width $vor_y2

# RPD: OUT on the right down Metal4, VSS on the left up Metal3
head_stack $right_head $rpd_y metal4
rect metal4 [expr {$width - 2.9}] [expr {$rpd_y - 0.35}] $width $out_y2
rect via2 [expr {$rpd_left - 0.1}] [expr {$rpd_y - 0.1}] [expr {$rpd_left + 0.1}] [expr {$rpd_y + 0.1}]
rect metal3 [expr {$rpd_left - 0.3}] [expr {$rpd_y - 0.35}] [expr {$rpd_left + 0.3}] $vss_y2

# ports
port_label VOR 1 metal4 [first_strip $mp2] $vor_y1 [last_strip $mp2] $vor_y2
port_label IN 2 metal2 [first_strip $mp1] $gap_y1 [last_strip $mp1] $gap_y2
port_label OUT 3 metal4 [first_strip $mp2] $out_y1 [last_strip $mp2] $out_y2
port_label VSS 4 metal3 [ring_left $mn1] $vss_y1 [ring_right $mn2] $vss_y2

# strap sizes
report VOR metal3+metal4+metal5 along $vor_x1 $vor_y1 $width $vor_y2
report OUT metal3+metal4 along [expr {[first_strip $mp2] - 0.3}] $out_y1 $width $out_y2
report OUT metal4 up $link_x1 $link_y1 $link_x2 $out_y1
report VSS metal3 along [ring_left $mn1] $vss_y1 [ring_right $mn2] $vss_y2
# Flatten before writing: Magic draws the n-well and thick oxide per cell, and only in
# one cell do the neighbouring devices' areas merge.
select top cell
flatten norquad_driver
load norquad_driver
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cell %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write build/gds/norquad_driver.gds
quit -noprompt
