# norquad_steer layout: cross pair and diode pair in one VOR n-well, ringed by p+ and an outer n-well (um)

proc snap {v} {
    return [format %.3f [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc place {name device params x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $params]
}

# Wide via regions go in rows of single cuts, 0.06 um inside the metal, on one 0.48 um pitch
# for the whole cell (rows 0.29 um apart, V3.b1): Magic fills touching wide regions with
# cuts out of step, which merge into 0.25 um shapes.
proc cut_rows {vias x1 y1 x2 y2} {
    set k [expr {int(ceil(($y1 + 0.06) / 0.48))}]
    for {set y [expr {$k * 0.48}]} {$y + 0.2 <= $y2 - 0.06} {set y [expr {$y + 0.48}]} {
        foreach via $vias {rect $via [expr {$x1 + 0.06}] $y [expr {$x2 - 0.06}] [expr {$y + 0.2}]}
    }
}

# Metal3 to Metal5, stacked on one outline
proc stack {x1 y1 x2 y2} {
    foreach m {m3 m4 m5} {rect $m $x1 $y1 $x2 $y2}
    cut_rows {via3 via4} $x1 $y1 $x2 $y2
}

proc strap {net layer width length what} {
    puts [format "strap %-4s %-16s width %7.2f um  length %7.2f um  %5.2f sq  %s" \
        $net $layer $width $length [expr {$length / $width}] $what]
}

load norquad_steer_work -silent
box values 0 0 0 0

# Device geometry
# The generator's sg13_hv_pmos at l = 0.4 um, from a device's origin (the centre line of its
# n+ ring): strip k at 0.51 + 0.78 k, even k drain, with its Metal2 from 0.725 to w + 0.455;
# gate buses on Metal2 from 0.225 to 0.515 and from w + 0.665 to w + 0.955; the ring
# 0.78 nf + 1.02 wide and w + 1.18 tall, its n-well 0.77 beyond the centre line.
set pitch 0.78
set strip0 0.51
proc ring_width {nf} {return [expr {0.78 * $nf + 1.02}]}
proc ring_height {w} {return [expr {$w + 1.18}]}
proc strip_x {x0 k} {return [expr {$x0 + $::strip0 + $k * $::pitch}]}

# Cross pair: each 400 fingers of 20 um in four rows of 100, MX1 west of a 10 um centre
# column, MX2 east of it, rows abutting on their rings. Diode pair: a row of 20 fingers of
# 10 um each side of the centre, under the cross pair's bottom row.
set wx 20
set nx 100
set wd 10
set nd 20
set gap 10.0
set rw [ring_width $nx]
set rh [ring_height $wx]
set dw [ring_width $nd]
set dh [ring_height $wd]
set xa 0
set xb $rw
set xc [expr {$xb + $gap}]
set xd [expr {$xc + $rw}]
set rows 4
proc row_y {r} {return [expr {$::dh + $r * $::rh}]}
set ytop [row_y $rows]

# The n+ rings get Metal2 only on the centre column's sides, where they join VOR; the gate
# buses cross the outer sides on Metal2.
set fet {l 0.4 guard 1 conn_gates 1 doports 0 viasrc 100 viadrn 100}
for {set r 0} {$r < $rows} {incr r} {
    place mx1_$r sg13_hv_pmos [dict merge $fet [list w $wx nf $nx viagr 100]] $xa [row_y $r]
    place mx2_$r sg13_hv_pmos [dict merge $fet [list w $wx nf $nx viagl 100]] $xc [row_y $r]
}
place md1 sg13_hv_pmos [dict merge $fet [list w $wd nf $nd viagr 100]] [expr {$xb - $dw}] 0
place md2 sg13_hv_pmos [dict merge $fet [list w $wd nf $nd viagl 100]] $xc 0

# One n-well over all four devices, on VOR
set well 0.77
rect nwell [expr {$xa - $well}] [expr {-$well}] [expr {$xd + $well}] [expr {$ytop + $well}]

# Guard rings: p+ on VSS1 1 um out from the n-well, then an outer n-well ring.
# The outer ring is on VOR, the higher supply at every moment, so it collects the carriers
# of whichever domain is zapped; it joins the centre column's stack at the north and south.
set pspace 1.0
set pwide 2.0
set nspace 1.5
set nwide 3.0
set ntap 1.5
proc frame {layer inner width} {
    set x1 [expr {$::xa - $::well - $inner - $width}]
    set y1 [expr {-$::well - $inner - $width}]
    set x2 [expr {$::xd + $::well + $inner + $width}]
    set y2 [expr {$::ytop + $::well + $inner + $width}]
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}
frame psd $pspace $pwide
frame psc [expr {$pspace + 0.1}] [expr {$pwide - 0.2}]
set outer [expr {$pspace + $pwide + $nspace}]
set tapin [expr {$outer + ($nwide - $ntap) / 2}]
frame nwell $outer $nwide
frame nsd $tapin $ntap
frame nsc [expr {$tapin + 0.1}] [expr {$ntap - 0.2}]
set edge [expr {$well + $outer + $nwide}]
set west [expr {$xa - $edge}]
set east [expr {$xd + $edge}]
set south [expr {-$edge}]
set north [expr {$ytop + $edge}]

# Bands, bottom up: B0 under the diode pair's VOR halves, then VDDx and VOR by turns, each
# band across the boundary of two rows. The cross pair's even strips are VOR and its odd
# strips VDD1 (MX1) or VDD2 (MX2), so a VDDx band stops 0.64 um short of the centre column
# and a VOR band 0.66 um short of the side columns (M3.f, 0.6 um).
set cx [expr {0.59 + $wx / 2.0}]
set cd [expr {0.59 + $wd / 2.0}]
set half 0.35
set bands [list [list VOR 0 [expr {$cd - $half}]] \
    [list VDD [expr {$cd + $half}] [expr {[row_y 0] + $cx - $half}]]]
for {set r 0} {$r < $rows - 1} {incr r} {
    lappend bands [list [expr {$r % 2 ? "VDD" : "VOR"}] \
        [expr {[row_y $r] + $cx + $half}] [expr {[row_y [expr {$r + 1}]] + $cx - $half}]]
}
lappend bands [list VDD [expr {[row_y [expr {$rows - 1}]] + $cx + $half}] [expr {$ytop + 0.3}]]

# Side columns: VDD1 west, VDD2 east, over the guard rings to the cell edge; centre column VOR
set vdd1_x2 [expr {[strip_x $xa [expr {$nx - 1}]] + 0.3}]
set vdd2_x1 [expr {[strip_x $xc 1] - 0.3}]
set vor_x1 [expr {[strip_x $xa 0] - 0.3}]
set vor_x2 [expr {[strip_x $xc $nx] + 0.3}]
set centre_x1 [expr {$xb - 0.35}]
set centre_x2 [expr {$xc + 0.35}]
stack $west $south [expr {$xa - 0.45}] $north
stack [expr {$xd + 0.45}] $south $east $north
stack $centre_x1 $south $centre_x2 $north
foreach band $bands {
    lassign $band net y1 y2
    if {$net eq "VDD"} {
        stack $west $y1 $vdd1_x2 $y2
        stack $vdd2_x1 $y1 $east $y2
    } elseif {$y1 == 0} {
        stack [expr {$xb - $dw + $strip0 - 0.3}] $y1 [expr {$xc + $dw - $strip0 + 0.3}] $y2
    } else {
        stack $vor_x1 $y1 $vor_x2 $y2
    }
}

# Strip vias: each strip's Via2 on its own net's half of the finger
proc strip_vias {x0 y0 w nf vor_top} {
    set cy [expr {$y0 + 0.59 + $w / 2.0}]
    set low [list [expr {$y0 + 0.785}] [expr {$cy - $::half - 0.06}]]
    set high [list [expr {$cy + $::half + 0.06}] [expr {$y0 + $w + 0.395}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $x0 $k]
        set vor [expr {$k % 2 == 0}]
        lassign [expr {$vor == $vor_top ? $high : $low}] y1 y2
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}
for {set r 0} {$r < $rows} {incr r} {
    strip_vias $xa [row_y $r] $wx $nx [expr {$r % 2 == 0}]
    strip_vias $xc [row_y $r] $wx $nx [expr {$r % 2 == 0}]
}
strip_vias [expr {$xb - $dw}] 0 $wd $nd 0
strip_vias $xc 0 $wd $nd 0

# Diode gates: the bottom gate buses up to B0 (VOR)
foreach x0 [list [expr {$xb - $dw}] $xc] {
    rect via2 [expr {[strip_x $x0 0] + 0.05}] 0.27 [expr {[strip_x $x0 $nd] - 0.05}] 0.47
}

# n+ rings to VOR: Via2 along the centre column's ring sides. Where two rings abut, the
# generator's Metal1 and Metal2 sides leave notches, so both are drawn through.
foreach x [list $xa $xb $xc $xd] {
    rect m1 [expr {$x - 0.105}] [expr {$dh - 0.08}] [expr {$x + 0.105}] [expr {$ytop + 0.08}]
}
foreach x [list [expr {$xb - $dw}] $xb $xc [expr {$xc + $dw}]] {
    rect m1 [expr {$x - 0.105}] -0.08 [expr {$x + 0.105}] [expr {$dh + 0.08}]
}
foreach x [list $xb $xc] {
    rect m2 [expr {$x - 0.145}] 0.1 [expr {$x + 0.145}] [expr {$ytop - 0.1}]
    rect via2 [expr {$x - 0.1}] 0.2 [expr {$x + 0.1}] [expr {$ytop - 0.2}]
}

# Outer ring to VOR: via stacks under the centre column, north and south
set tap_s [expr {$south + ($nwide - $ntap) / 2 + $ntap / 2}]
set tap_n [expr {$north - ($nwide - $ntap) / 2 - $ntap / 2}]
foreach y [list $tap_s $tap_n] {
    set x1 [expr {$centre_x1 + 0.3}]
    set x2 [expr {$centre_x2 - 0.3}]
    rect m2 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    cut_rows {via1 via2} $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

# Cross gates. MX1's gate buses join a Metal2 spine west of its rows, which runs along the
# north over the p+ ring to the VDD2 column; MX2's join a spine east of its rows, which runs
# along the south to the VDD1 column. Neither carries more than the gates' charge.
set spine_w1 [expr {$xa - 1.6}]
set spine_w2 [expr {$xa - 0.8}]
set spine_e1 [expr {$xd + 0.8}]
set spine_e2 [expr {$xd + 1.6}]
set track_n1 [expr {$ytop + $well + $pspace + 0.6}]
set track_n2 [expr {$track_n1 + 0.8}]
set track_s2 [expr {-$well - $pspace - 0.6}]
set track_s1 [expr {$track_s2 - 0.8}]
for {set r 0} {$r < $rows} {incr r} {
    set y0 [row_y $r]
    foreach {b1 b2} [list [expr {$y0 + 0.225}] [expr {$y0 + 0.515}] \
            [expr {$y0 + $wx + 0.665}] [expr {$y0 + $wx + 0.955}]] {
        rect m2 $spine_w1 $b1 [strip_x $xa 0] $b2
        rect m2 [strip_x $xc $nx] $b1 $spine_e2 $b2
    }
}
rect m2 $spine_w1 [expr {[row_y 0] + 0.225}] $spine_w2 $track_n2
rect m2 $spine_w1 $track_n1 [expr {$east - 1.0}] $track_n2
rect m2 $spine_e1 $track_s1 $spine_e2 [expr {[row_y [expr {$rows - 1}]] + $wx + 0.955}]
rect m2 [expr {$west + 1.0}] $track_s1 $spine_e2 $track_s2
cut_rows via2 [expr {$xd + 2.0}] $track_n1 [expr {$east - 1.0}] $track_n2
cut_rows via2 [expr {$west + 1.0}] $track_s1 [expr {$xa - 2.0}] $track_s2

# VSS1: Metal2 on the p+ ring's west and east sides, clear of the tracks, for the top to land on
set ring_in [expr {$well + $pspace}]
set ring_out [expr {$ring_in + $pwide - 0.1}]
set vss_w [list [expr {$xa - $ring_out}] [expr {$track_s2 + 0.4}] [expr {$xa - 2.0}] [expr {$ytop + $ring_out}]]
set vss_e [list [expr {$xd + $ring_in + 0.23}] [expr {-$ring_out}] [expr {$xd + $ring_out}] [expr {$track_n1 - 0.4}]]
foreach strap [list $vss_w $vss_e] {
    rect m2 {*}$strap
    cut_rows via1 {*}$strap
}

# Off-rail bleeders: each an inverter of its own supply on VOR (MPx, MNx) and a bleeder MBx
# from that supply to VSS1, in the empty corner beside the diode pair, MPx in the VOR n-well
# and the NMOS in a notch cut out of it. Every device has its own guard ring; an NMOS's source
# and ring go down to the p+ ring on Metal1, MPx's source to its n+ ring and on Metal3 to the
# diode pair's VOR band. Rings stand at y = 1.5; BG runs on Metal2 beneath them, the supply on
# a Metal2 bus under the VDDx band, with Via2 up to it.
set small {guard 1 doports 0}
proc bleeder {tag mp mn mb notch vor_x} {
    set oy 1.5
    lassign $notch nx1 nx2
    box values ${nx1}um [expr {-$::well}]um ${nx2}um 7.5um
    erase nwell
    place mp$tag sg13_hv_pmos [dict merge $::small {w 1 l 10}] $mp $oy
    place mn$tag sg13_hv_nmos [dict merge $::small {w 1 l 1}] $mn $oy
    place mb$tag sg13_hv_nmos [dict merge $::small {w 1 l 4}] $mb $oy

    # sources to their rings
    foreach x [list $mp $mn $mb] {
        rect m1 [expr {$x - 0.08}] [expr {$oy + 0.7}] [expr {$x + 0.5}] [expr {$oy + 1.5}]
    }
    # MPx's ring to VOR: Metal3 from the diode pair's VOR band
    set x1 [expr {$mp - 2.0}]
    set x2 [expr {$mp - 0.4}]
    set y1 [expr {$oy - 0.3}]
    set y2 [expr {$oy + 1.4}]
    rect m1 $x1 $y1 [expr {$mp + 0.08}] $y2
    rect m2 $x1 $y1 $x2 $y2
    cut_rows {via1 via2} $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 4.5
    rect m3 [expr {min($x1, $vor_x)}] 3.75 [expr {max($x2, $vor_x)}] 4.5

    # NMOS rings to the p+ ring
    foreach x [list $mn $mb] {
        rect m1 [expr {$x + 0.5}] -2.5 [expr {$x + 1.3}] [expr {$oy + 0.05}]
    }

    # drains out east of each device, between its gate pads
    set drain {}
    foreach {x l} [list $mp 10 $mn 1 $mb 4] {
        set x1 [expr {$x + $l + 0.79}]
        set x2 [expr {$x + $l + 2.9}]
        rect m2 $x1 [expr {$oy + 0.8}] $x2 [expr {$oy + 1.4}]
        lappend drain [expr {$x2 - 0.6}] $x2
    }
    lassign $drain p1 p2 n1 n2 b1 b2

    # BG: MPx and MNx drains, MBx gate
    set g1 [expr {$mb + 2.0}]
    set g2 [expr {$mb + 2.6}]
    rect m2 $p1 0.3 $p2 [expr {$oy + 1.4}]
    rect m2 $n1 0.3 $n2 [expr {$oy + 1.4}]
    rect m2 $g1 0.3 $g2 [expr {$oy + 0.515}]
    set xs [lsort -real [list $p1 $p2 $n1 $n2 $g1 $g2]]
    rect m2 [lindex $xs 0] 0.3 [lindex $xs end] 0.8

    # VDDx: MPx and MNx gates, MBx drain, up to the band
    set v1 [expr {$mp + 5.0}]
    set v2 [expr {$mn + 0.9}]
    rect m2 $v1 [expr {$oy + 1.665}] [expr {$v1 + 0.6}] 7.1
    rect m2 $v2 [expr {$oy + 1.665}] [expr {$v2 + 0.6}] 7.1
    rect m2 $b1 [expr {$oy + 0.8}] $b2 7.1
    set xs [lsort -real [list $v1 [expr {$v1 + 0.6}] $v2 [expr {$v2 + 0.6}] $b1 $b2]]
    rect m2 [lindex $xs 0] 6.1 [lindex $xs end] 7.1
    cut_rows via2 [lindex $xs 0] 6.1 [lindex $xs end] 7.1
}
set b0_x1 [expr {$xb - $dw + $strip0 - 0.3}]
set b0_x2 [expr {$xc + $dw - $strip0 + 0.3}]
bleeder 1 30.0 3.0 10.0 [list [expr {$xa - $well}] 24.0] [expr {$b0_x1 + 1.0}]
bleeder 2 124.0 150.0 156.0 [list 144.0 [expr {$xd + $well}]] [expr {$b0_x2 - 1.0}]

# Flat cell, ports
flatten norquad_steer
load norquad_steer
set mid [expr {$ytop / 2}]
box values [expr {$west + 1.0}]um [expr {$mid - 2.0}]um [expr {$west + 5.0}]um [expr {$mid + 2.0}]um
label VDD1 c m5
port make 1
box values [expr {$east - 5.0}]um [expr {$mid - 2.0}]um [expr {$east - 1.0}]um [expr {$mid + 2.0}]um
label VDD2 c m5
port make 2
# VOR at mid-column, so that the far VOR band is half the column away (the drivers' gate
# charge comes out here). Metal5, for the top's TopVia1.
box values [expr {$centre_x1 + 1.0}]um [expr {$mid - 2.0}]um [expr {$centre_x2 - 1.0}]um [expr {$mid + 2.0}]um
label VOR c m5
port make 3
lassign $vss_w x1 y1 x2
box values [snap $x1]um [snap $mid]um [snap $x2]um [snap [expr {$mid + 1.0}]]um
label VSS1 c m2
port make 4

# Straps, for the top netlist's rail resistors
foreach band $bands {
    lassign $band net y1 y2
    if {$net eq "VDD"} {
        strap VDD1 "Metal3-Metal5" [expr {$y2 - $y1}] [expr {$vdd1_x2 - $xa}] "band over MX1, from the west column"
        strap VDD2 "Metal3-Metal5" [expr {$y2 - $y1}] [expr {$xd - $vdd2_x1}] "band over MX2, from the east column"
    } elseif {$y1 == 0} {
        strap VOR "Metal3-Metal5" [expr {$y2 - $y1}] $dw "band under the diode pair, to the centre column"
    } else {
        strap VOR "Metal3-Metal5" [expr {$y2 - $y1}] [expr {$xb - $xa}] "band over MX1 or MX2, to the centre column"
    }
}
strap VDD1 "Metal3-Metal5" [expr {$xa - 0.45 - $west}] [expr {$north - $south}] "west column"
strap VDD2 "Metal3-Metal5" [expr {$east - $xd - 0.45}] [expr {$north - $south}] "east column"
strap VOR "Metal3-Metal5" [expr {$centre_x2 - $centre_x1}] [expr {$north - $south}] "centre column"

# Pins to the farthest band of their net (its centre line), along the column. B0 carries only
# the diode pair's current and is left out.
set far [dict create VDD 0 VOR 0]
foreach band [lrange $bands 1 end] {
    lassign $band net y1 y2
    set run [expr {abs(($y1 + $y2) / 2.0 - $mid)}]
    if {$run > [dict get $far $net]} {dict set far $net $run}
}
strap VDD1 "Metal3-Metal5" [expr {$xa - 0.45 - $west}] [dict get $far VDD] "west column, pin to the far VDDx band"
strap VDD2 "Metal3-Metal5" [expr {$east - $xd - 0.45}] [dict get $far VDD] "east column, pin to the far VDDx band"
strap VOR "Metal3-Metal5" [expr {$centre_x2 - $centre_x1}] [dict get $far VOR] "centre column, pin to the far VOR band"
puts [format "ring  outer n-well %.2f um wide, %.2f um from the p+ ring (%.2f um wide, %.2f um from the VOR n-well)" \
    $nwide $nspace $pwide $pspace]

select top cell
puts [format "cell norquad_steer %.2f x %.2f um" {*}[box size]]
gds write build/gds/norquad_steer.gds

# Magic writes the GDS even where a via region has no room for its cuts: remove it then.
if {[feedback count] > 0} {
    puts "norquad_steer: [feedback count] CIF errors, GDS removed"
    file delete build/gds/norquad_steer.gds
}
quit -noprompt
