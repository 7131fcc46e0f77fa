# norquad macro: the seven leaves placed, the VSS2 isolated p-well, the buses and the pins (um)

drc off
units microns

proc snap {v} {
    return [format %.3f [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A via region 0.1 um inside its pads; Magic fills it with cuts.
proc via {via x1 y1 x2 y2} {
    rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Pads from one metal to another on one outline, with the vias between
set metals {m1 m2 m3 m4 m5 m6 m7}
set vias {via1 via2 via3 via4 via5 via6}
proc stack {from to x1 y1 x2 y2} {
    for {set k $from} {$k <= $to} {incr k} {
        rect [lindex $::metals [expr {$k - 1}]] $x1 $y1 $x2 $y2
        if {$k < $to} {via [lindex $::vias [expr {$k - 1}]] $x1 $y1 $x2 $y2}
    }
}

# TopVia1: the kit's cuts sit 0.1 um inside the via region, TopMetal1 must enclose them by
# 0.42 um (TV1.d), so TopMetal1 reaches 0.4 um past the region.
proc topvia1 {x1 y1 x2 y2} {
    rect m6 [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    rect via5 $x1 $y1 $x2 $y2
}

# Holes through a supply sheet, 3 x 20 um on a 25 um pitch in columns at the given x, so that
# no plate is wider than 30 um (Slt.c); vias keep to the metal between the columns.
proc holes {layer columns y1 y2} {
    foreach x $columns {
        for {set y [expr {$y1 + 2.5}]} {$y + 20.0 <= $y2 - 2.5} {set y [expr {$y + 25.0}]} {
            box values [snap $x]um [snap $y]um [snap [expr {$x + 3.0}]]um [snap [expr {$y + 20.0}]]um
            erase $layer
        }
    }
}

# Leaves
gds readonly true
set leaves {norquad_bigfet norquad_gnddiode_vss1 norquad_gnddiode_vss2 norquad_driver_nmos
    norquad_driver_pmos norquad_steer norquad_detector}
foreach cell $leaves {
    gds read build/gds/$cell.gds
    load $cell
    select top cell
    set bbox($cell) [box values]
    puts "leaf $cell $bbox($cell)"
}
load norquad -silent
box values 0 0 0 0

# Each instance is placed by its box's lower left corner; `at` turns a point of the leaf's
# own layout into the macro's.
proc leaf {name cell x y {turn 0}} {
    box position ${x}um ${y}um
    getcell $cell $turn
    identify $name
    select cell $name
    lassign [box values] x y
    set ::place($name) [list $x $y {*}$::bbox($cell) $turn]
}
proc at {name lx ly} {
    lassign $::place($name) x y bx1 by1 bx2 by2 turn
    set gx [expr {$turn eq "h" ? $x + $bx2 - $lx : $x + $lx - $bx1}]
    set gy [expr {$turn eq "v" ? $y + $by2 - $ly : $y + $ly - $by1}]
    return [list $gx $gy]
}
proc atx {name lx} {return [lindex [at $name $lx 0] 0]}
proc aty {name ly} {return [lindex [at $name 0 $ly] 1]}

# Floorplan
# The BigFETs stand in two rows of two: supply VDD1 on the west column, VDD2 on the east,
# ground VSS1 in the south row (common substrate) and VSS2 in the north row (isolated
# p-well). The south row is flipped, so both rows turn their source bars to the channel
# between them, where the ground diodes join them: each ground is one TopMetal1 band along
# the channel. M12 is mirrored, so that the gates of M12 and M22 face the gap between the
# columns. The drivers sit over the north row, drv2's NMOS half in the isolated p-well
# with its PMOS half lifted out of it; the steering pair and the detector (flipped, TRIG
# and VSS2 to the south) sit on top.
set fet 108.8
set west 12.0
set east 167.66
set south 1.0
# The rows 38.2 um apart: a ground diode (36.36 um) abuts the BigFET of its own body's
# ground, and keeps 1.84 um of TopMetal1 (TM1.b 1.64) from the other, bridged in pieces.
set north 133.6
leaf m11 norquad_bigfet $west $south v
leaf m21 norquad_bigfet $east $south v
leaf m12 norquad_bigfet $west $north h
leaf m22 norquad_bigfet $east $north
leaf gd1 norquad_gnddiode_vss1 $west 95.4
leaf gd2 norquad_gnddiode_vss2 [expr {$east + $fet - 88.42}] [expr {$north - 36.36}] v
# The driver halves are placed by their own origin, so that they meet on their common edge.
proc origin_x {cell x} {return [expr {$x + [lindex $::bbox($cell) 0]}]}
proc origin_y {cell y} {return [expr {$y + [lindex $::bbox($cell) 1]}]}
leaf drv1n norquad_driver_nmos [origin_x norquad_driver_nmos 8.0] [origin_y norquad_driver_nmos 248.28]
leaf drv1p norquad_driver_pmos [origin_x norquad_driver_pmos 8.0] [origin_y norquad_driver_pmos 248.28]
leaf drv2n norquad_driver_nmos [origin_x norquad_driver_nmos 146.82] [origin_y norquad_driver_nmos 246.88]
# drv2's PMOS half 3.52 um above abutment: the isolation ring and its spacings go between
set lift 3.52
leaf drv2p norquad_driver_pmos [origin_x norquad_driver_pmos 146.82] [origin_y norquad_driver_pmos [expr {246.88 + $lift}]]
leaf steer norquad_steer 5.0 298.0
leaf det norquad_detector 191.0 298.0 v
set width 299.0
set height 412.5

# Isolated p-well: nBuLay under M12, M22, drv2's NMOS half and the VSS2 ground diode,
# ringed by an n-well on VDD2 whose edge lies 0.5 um outside the nBuLay. Every p+ tap
# stays 1 um from the ring (NW.f1 0.62); VSS1 taps stay 1.5 um from the nBuLay (NBL.f 0.5);
# the VOR n-wells stay 2.8 um from the ring and 3.3 um from the nBuLay (NW.b1 1.8, NBL.d 2.2).
set nbulay {
    {15.5 131.7 278.96 228.3}
    {110.5 95.1 278.96 131.7}
    {139.14 228.3 278.96 260.2}
}
foreach r $nbulay {rect dnwell {*}$r}
# its outline steps down once on each side, so its edge is its bounding box's perimeter
set nbulay_perimeter [expr {2 * (278.96 - 15.5) + 2 * (260.2 - 95.1)}]

# Ring bands, 2 um of n-well. Where the band runs between two cells whose Metal1 comes
# within 0.4 um of their edges (the channel) it has no tap; elsewhere it carries a 1 um n+
# tap under Metal1.
set ring {
    {15.0 131.2 17.0 228.8 tap}
    {15.0 226.8 140.64 228.8 tap}
    {138.64 226.8 140.64 260.7 tap}
    {138.64 258.7 279.46 260.7 tap}
    {277.46 94.6 279.46 260.7 tap}
    {110.0 94.6 279.46 96.6 bare}
    {110.0 94.6 112.0 133.2 tap}
    {15.0 131.2 112.0 133.2 bare}
}
foreach band $ring {
    lassign $band x1 y1 x2 y2 kind
    rect nwell $x1 $y1 $x2 $y2
    if {$kind eq "tap"} {
        set in [expr {$x2 - $x1 < $y2 - $y1 ? "x" : "y"}]
        set a [expr {$in eq "x" ? 0.5 : 3.0}]
        set b [expr {$in eq "y" ? 0.5 : 3.0}]
        rect nsd [expr {$x1 + $a}] [expr {$y1 + $b}] [expr {$x2 - $a}] [expr {$y2 - $b}]
        rect nsc [expr {$x1 + $a + 0.1}] [expr {$y1 + $b + 0.1}] [expr {$x2 - $a - 0.1}] [expr {$y2 - $b - 0.1}]
        rect m1 [expr {$x1 + $a}] [expr {$y1 + $b}] [expr {$x2 - $a}] [expr {$y2 - $b}]
    }
}
# ring to VDD2: Metal1 to TopMetal1 east of M22, onto its drain plate
stack 1 5 277.46 160.0 279.46 210.0
rect m6 276.0 155.0 281.5 215.0
topvia1 277.56 160.1 279.36 209.9

# Ground bands on TopMetal1
# VSS1: the south row's source bars and the VSS1 diode's bar (14 um), across the column
# gap, and east over the VSS2 diode's VSS1 plate (28 um) to the VSS1 pin.
# VSS2: the north row's source bars, the VSS1 diode's VSS2 plate and the VSS2 diode's bar,
# and west to the VSS2 pin.
# Each band is widened across the column gap, and each ends under its cross path's supply
# pin: VSS2 on the west edge under VDD1, VSS1 on the east edge under VDD2. Every piece keeps
# 1.64 um from the drain plates and stays under 30 um across (Slt.c).
set vss1_top 95.4
set vss2_top [expr {$north + 7.0}]
rect m6 0.5 88.4 $west 102.4
rect m6 [expr {$west + $fet}] 88.4 $east $vss1_top
rect m6 [expr {$west + $fet + 1.7}] 66.0 [expr {$east - 1.7}] 88.4
rect m6 [expr {$east + $fet}] 88.4 $width 123.4
rect m6 [expr {$east + $fet + 1.74}] 20.0 $width 88.4
rect m6 0.5 104.2 $west $vss2_top
rect m6 0.5 $vss2_top [expr {$west - 1.7}] 200.0
rect m6 [expr {$west + $fet}] $north $east $vss2_top
rect m6 [expr {$west + $fet + 1.7}] 112.0 [expr {$east - 1.7}] $north
# Beside each ground diode, between the rows, the band of the diode's own ground runs on
# along its source bar and the other ground fills the rest: VSS1 and VSS2 each keep 14 um
# or more where only a 7 um source bar carried them.
rect m6 [expr {$west + 88.42}] $vss1_top [expr {$west + $fet}] [expr {$vss1_top + 7.0}]
rect m6 [expr {$west + 88.42}] [expr {$vss1_top + 8.64}] [expr {$west + $fet}] $north
rect m6 $east [expr {$north - 7.0}] [expr {$east + $fet - 88.42}] $north
rect m6 $east $vss1_top [expr {$east + $fet - 88.42}] [expr {$north - 36.36 + 27.56}]
rect m6 $east $vss1_top [expr {$east + $fet - 88.42 + 1.0}] [expr {$north - 36.36}]
# Bridges across the 1.84 um between a diode and the next row, in 8 um pieces 3 um apart, so
# that the diode's plate, the bridge and the source bar never make a plate over 30 um wide
# (Slt.c); the east one stops 5 um short of the VSS1 block.
proc bridges {x1 x2 y1 y2} {
    for {set x $x1} {$x + 8.0 <= $x2} {set x [expr {$x + 11.0}]} {rect m6 $x $y1 [expr {$x + 8.0}] $y2}
}
bridges [expr {$east + $fet - 88.42 + 1.0}] [expr {$east + $fet - 5.0}] 95.2 [expr {$north - 36.36 + 0.2}]
bridges $west [expr {$west + 88.42 - 1.0}] 131.56 [expr {$north + 0.2}]

# Supply sheets on TopMetal2, each over its column's drain plates and the ground bands
# (the return 3 um below), with the VSS2 pin on the west edge and the VSS1 pin on the
# east edge cut out 5 um clear (TM2.bR).
set split1 141.0
set split2 146.0
foreach r [list \
    [list 0 0 $split1 101.0] [list 15.0 101.0 $split1 142.0] [list 0 142.0 $split1 $height]] {
    rect m7 {*}$r
}
foreach r [list \
    [list $split2 0 $width 83.0] [list $split2 83.0 279.0 128.0] [list $split2 128.0 $width $height]] {
    rect m7 {*}$r
}
set columns1 {13.5 38.5 63.5 88.5 113.5}
set columns2 {158.0 178.0 203.0 228.0 253.0 278.0}
holes m7 $columns1 0 $height
holes m7 $columns2 0 $height
rect m7 0 106.0 10.0 137.0
rect m7 284.0 88.0 $width 123.0
via via6 0.5 106.0 10.0 137.0
via via6 284.0 88.4 [expr {$width - 0.5}] 123.0

# TopVia2 onto each drain plate, in strips between the hole columns
proc via_strips {columns x1 y1 x2 y2} {
    set edges [list $x1]
    foreach x $columns {
        if {$x > $x1 && $x + 3.0 < $x2} {lappend edges [expr {$x - 1.0}] [expr {$x + 4.0}]}
    }
    lappend edges $x2
    foreach {a b} $edges {
        if {$b - $a >= 2.5} {via via6 $a $y1 $b $y2}
    }
}
foreach name {m11 m21} columns [list $columns1 $columns2] {
    set x [lindex [at $name 0 0] 0]
    via_strips $columns [expr {$x + 1.0}] [expr {$south + 1.0}] [expr {$x + $fet - 1.0}] [expr {[aty $name 8.8] - 1.0}]
}
foreach name {m12 m22} columns [list $columns1 $columns2] {
    lassign [at $name 0 8.8] x1 y1
    set x [expr {min($x1, [atx $name $fet])}]
    via_strips $columns [expr {$x + 1.0}] [expr {$y1 + 1.0}] [expr {$x + $fet - 1.0}] [expr {$north + 94.4 - 1.0}]
}

# Gates
# G1: drv1's OUT from its south-west corner down the west margin to M11, and from its
# east edge down the column gap to M21, each on Metal3 to Metal5. G2: drv2's OUT from its
# south-west corner down the column gap on Metal3, with a Metal2 arm to M12 and to M22.
stack 3 5 5.0 84.3 9.2 [aty drv1n -17.43]
rect m2 5.0 84.8 [expr {$west + 1.2}] 85.8
via via2 5.0 84.7 9.2 85.9
stack 4 5 137.5 84.3 141.5 261.3
rect m4 137.4 250.5 141.5 261.3
stack 2 4 137.5 84.3 141.5 86.3
rect m2 137.5 84.8 [expr {$east + 1.2}] 85.8
set g2y [aty m22 9.6]
rect m3 144.0 [expr {$g2y - 0.5}] 148.0 [aty drv2n -17.43]
rect m2 [expr {$west + $fet - 1.2}] $g2y [expr {$east + 1.2}] [expr {$g2y + 1.0}]
via via2 144.0 [expr {$g2y - 0.1}] 148.0 [expr {$g2y + 1.1}]

# drv2's spaced join: IN, N1, OUT and VOR carried across the isolation ring
set join_low [expr {[aty drv2n 13.1] - 0.2}]
set join_high [expr {[aty drv2p 13.1] + 0.2}]
# Each printed with its resistance at 27 C (Metal2-5 88 mohm/sq), for the top netlist's
# norquad_driver_spaced.
foreach {layer x1 x2 net} {m2 1.28 24.68 IN m2 35.91 46.29 N1 m4 0.98 24.98 N1 m4 113.46 116.36 OUT
        m5 107.52 116.36 VOR} {
    rect $layer [atx drv2n $x1] $join_low [atx drv2n $x2] $join_high
    set w [expr {$x2 - $x1}]
    set l [expr {$join_high - $join_low}]
    puts [format "join %-4s Metal%s width %6.2f um  length %5.2f um  %5.3f sq  %5.1f mohm" \
        $net [string index $layer 1] $w $l [expr {$l / $w}] [expr {$l / $w * 88.0}]]
}

# VSS1 to the small blocks: a Metal3 to Metal5 column up the west edge from the VSS1 band,
# into drv1's NMOS half and the steering pair's p+ ring; the ring carries it on to the
# detector's ring on the other side.
stack 3 5 0.5 89.0 3.5 352.0
via via5 1.0 89.0 3.5 102.0
rect m3 0.5 [aty drv1n 2.35] [atx drv1n 0.6] [aty drv1n 7.05]
rect m2 0.5 349.0 [atx steer -2.3] 352.0
via via2 0.5 349.0 3.5 352.0
rect m2 [atx steer 170.3] 349.6 192.3 352.4
rect m1 189.9 349.6 191.9 352.4
via via1 189.9 349.6 191.0 352.4

# VSS2 to the small blocks: a TopMetal1 riser up the column gap from the VSS2 band, into
# drv2's NMOS half, then on Metal4 past the drivers to the detector's R2 end.
rect m6 150.0 [expr {$north + 7.0}] 160.0 270.0
rect m6 142.0 248.5 160.0 254.5
stack 3 5 142.5 249.3 145.5 253.8
via via5 142.5 249.3 145.5 253.8
rect m3 142.5 [aty drv2n 2.35] [atx drv2n 0.6] [aty drv2n 7.05]
rect m6 126.0 264.0 160.0 270.0
stack 4 5 127.0 264.5 131.0 269.5
via via5 127.0 264.5 131.0 269.5
rect m4 127.0 264.5 131.0 294.0
rect m4 127.0 291.0 230.0 294.0
stack 2 4 226.5 291.0 229.5 294.0
rect m3 226.5 291.0 229.5 299.8
rect m2 226.5 295.5 229.5 299.8
via via2 226.5 295.5 229.5 297.9

# TRIG: from the detector's corner stack along the south of the top row on Metal5, and
# down to each driver's IN
lassign [at det -17.5 49.65] tx1 ty2
lassign [at det -15.06 52.15] tx2 ty1
rect m5 $tx1 287.0 $tx2 $ty2
rect m5 5.0 287.0 $tx2 290.0
rect m5 5.0 259.5 7.4 290.0
stack 3 5 5.0 259.5 7.4 261.2
rect m3 5.0 [aty drv1n 11.8] [atx drv1n 0.5] [aty drv1n 12.4]
rect m5 142.5 258.1 145.5 290.0
stack 3 5 142.5 258.1 145.5 259.9
rect m3 142.5 [aty drv2n 11.8] [atx drv2n 0.5] [aty drv2n 12.4]

# VOR on TopMetal1: over both PMOS halves' VOR bands, up the steering pair's centre column
# (TopVia1 along its whole length, so that the column carries no current lengthwise), and
# along the north edge to the detector's bottom plate.
# 22.4 um of TopMetal1 from the column to drv2's band, about 80 mohm to its middle
rect m6 9.0 274.6 263.0 297.0
via via5 [atx drv1p 2.0] 276.5 [atx drv1p 115.0] [aty drv1p 34.26]
via via5 [atx drv2p 2.0] [expr {[aty drv2p 24.76] + 0.4}] [atx drv2p 115.0] 284.2
lassign [at steer 78.67 0] cx1
lassign [at steer 89.37 0] cx2
rect m6 $cx1 276.0 $cx2 $height
via via5 [expr {$cx1 + 0.5}] 299.0 [expr {$cx2 - 0.5}] 409.5
rect m6 $cx1 405.0 284.0 $height
lassign [at det 39.1 -44.0] vx1 vy1
lassign [at det 70.9 -52.15] vx2 vy2
rect m6 [expr {$vx1 - 0.2}] 396.0 [expr {$vx2 + 0.2}] $height
via via5 [expr {$vx1 + 0.4}] [expr {$vy1 + 0.4}] [expr {$vx2 - 0.4}] [expr {$vy2 - 0.4}]

# Steering pair's supply columns up to the sheets: TopVia1 along each whole column, so that
# the column carries no current lengthwise, and TopVia2 beside it over the cross pair, on a
# TopMetal1 plate 24 um wide (Slt.c).
set steer_feed {}
foreach {lx1 lx2 plate1 plate2 top via1 via2} {
    -8.27 -0.45 0.5 24.5 410.0 17.6 24.0
    168.49 176.31 165.0 189.08 401.0 165.5 177.0
} {
    set x1 [expr {[atx steer $lx1] + 0.5}]
    set x2 [expr {[atx steer $lx2] - 0.5}]
    rect m6 $plate1 299.0 $plate2 $top
    via via5 [expr {$x1 + 0.4}] 299.5 [expr {$x2 - 0.4}] [expr {$top - 0.5}]
    via via6 $via1 300.0 $via2 [expr {$top - 0.5}]
    lappend steer_feed [expr {(300.0 + $top - 0.5) / 2}]
}

file mkdir build/layout

# Pins on TopMetal2 at the edges, in the order VDD1 VSS1 VDD2 VSS2
foreach {name index x1 y1 x2 y2} [list \
        VDD1 1 0 142.0 10.0 200.0 \
        VSS1 2 284.0 88.0 $width 123.0 \
        VDD2 3 289.0 20.0 $width 80.0 \
        VSS2 4 0 106.0 10.0 137.0] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c m7
    port make $index
}

# Buses, for the top netlist's rails: each leg from a pin to a BigFET, or along a ground
# band from one BigFET to the next, as its sections {layer width length}, with its
# resistance at 27 C (TopMetal2 11, TopMetal1 18 mohm/sq, kit process specification) and its
# inductance.
# - pair: the cross paths' legs, each supply leg over its path's ground band; a bar over its
#   return, L = mu0 h l / w summed over the sections, h = 5.5 um from TopMetal1's middle to
#   TopMetal2's (kit technology LEF). Both legs of a pair count the loop once each, so the
#   pair's sum is an upper bound.
# - bar: a leg with no return beside it; a straight bar's partial self-inductance,
#   2e-7 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l], on its whole length and the
#   width that gives its squares (t: TopMetal2 3 um, TopMetal1 2 um). With no mutual term
#   this overstates the loop.
# A supply leg across a column of holes counts 3 um of it at a fifth of its width (the webs
# between the holes). The BigFETs' Metal5 source planes beside the bands are left out.
set h 5.5e-6
proc leg {name net kind sections what} {
    set squares 0.0
    set mohm 0.0
    set length 0.0
    foreach section $sections {
        lassign $section layer w l
        set sheet [expr {$layer eq "TopMetal2" ? 11.0 : 18.0}]
        set squares [expr {$squares + $l / $w}]
        set mohm [expr {$mohm + $l / $w * $sheet}]
        set length [expr {$length + $l}]
    }
    set w [expr {$length / $squares}]
    if {$kind eq "pair"} {
        set ph [expr {4e-7 * acos(-1) * $::h * $squares * 1e12}]
    } else {
        set wt [expr {$w + ($layer eq "TopMetal2" ? 3.0 : 2.0)}]
        set ph [expr {2e-7 * $length * 1e-6 * (log(2.0 * $length / $wt) + 0.5 + 0.2235 * $wt / $length) * 1e12}]
    }
    puts [format "bus %-4s %-4s %-4s %-9s length %6.2f um  width %6.2f um  %5.2f sq  %5.1f mohm  %5.1f pH  %s" \
        $name $net $kind $layer $length $w $squares $mohm $ph $what]
    dict set ::bus $name [list $mohm $ph]
}
set bus {}
# where the legs end: each BigFET's drain vias, and the middle of its source bar
set m11_mid [expr {$west + $fet / 2}]
set m12_mid [expr {($west + 5.5 + $west + $fet - 1.0) / 2}]
set m21_mid [expr {($east + 1.0 + $east + $fet - 1.0) / 2}]
set m22_mid $m21_mid
set m11_y [expr {($south + 1.0 + [aty m11 8.8] - 1.0) / 2}]
set m22_y [expr {([aty m22 8.8] + 1.0 + $north + 94.4 - 1.0) / 2}]
set vdd1_y 171.0
set vdd2_y 50.0
set riser 155.0
set gap1 [expr {($west + $fet + $east) / 2}]
set band [expr {7.0 + 27.56}]
set hole1 [list TopMetal2 [expr {58.0 / 5}] 3.0]
set hole2 [list TopMetal2 [expr {60.0 / 5}] 3.0]
# across a supply column: the sheet less its hole columns (and the VSS2 or VSS1 pin's cut-out)
set sheet1 [expr {141.0 - 5 * 3.0}]
set sheet1_pin [expr {141.0 - 15.0 - 4 * 3.0}]
set sheet2 [expr {$width - $split2 - 6 * 3.0}]
set sheet2_pin [expr {279.0 - $split2 - 5 * 3.0 - 1.0}]

# cross path VDD1 to VSS2 through M12, pins on the west edge
leg A12 VDD1 pair [list [list TopMetal2 58.0 [expr {$m12_mid - 9.0}]] $hole1 $hole1 $hole1] \
    "VDD1 pin to M12's drain vias, over the VSS2 band, across 3 hole columns"
leg B12 VSS2 pair [list [list TopMetal1 $band $m12_mid]] \
    "VSS2 pin to M12's source bar with the VSS1 diode's VSS2 plate (bridged)"
# cross path VDD2 to VSS1 through M21, pins on the east edge
leg A21 VDD2 pair [list [list TopMetal2 60.0 [expr {$width - $m21_mid - 9.0}]] $hole2 $hole2 $hole2] \
    "VDD2 pin to M21's drain vias, over the VSS1 band, across 3 hole columns"
leg B21 VSS1 pair [list [list TopMetal1 $band [expr {$width - $m21_mid}]]] \
    "VSS1 pin to M21's source bar with the VSS2 diode's VSS1 plate (bridged)"
# the supply sheets down and up their columns
leg A11 VDD1 bar [list [list TopMetal2 $sheet1 [expr {$vdd1_y - 142.0}]] \
        [list TopMetal2 $sheet1_pin 41.0] [list TopMetal2 $sheet1 [expr {101.0 - $m11_y}]]] \
    "VDD1 pin down its sheet to M11's drain vias"
leg AS1 VDD1 bar [list [list TopMetal2 $sheet1 [expr {[lindex $steer_feed 0] - $vdd1_y}]]] \
    "VDD1 pin up its sheet to the steering pair's TopVia2"
leg A22 VDD2 bar [list [list TopMetal2 $sheet2 [expr {83.0 - $vdd2_y}]] \
        [list TopMetal2 $sheet2_pin 45.0] [list TopMetal2 $sheet2 [expr {$m22_y - 128.0}]]] \
    "VDD2 pin up its sheet to M22's drain vias"
leg AS2 VDD2 bar [list [list TopMetal2 $sheet2 [expr {83.0 - $vdd2_y}]] \
        [list TopMetal2 $sheet2_pin 45.0] [list TopMetal2 $sheet2 [expr {[lindex $steer_feed 1] - 128.0}]]] \
    "VDD2 pin up its sheet to the steering pair's TopVia2"
# the ground bands from BigFET to BigFET
set gap_w [expr {7.0 + $north - 112.0}]
leg B2G VSS2 bar [list [list TopMetal1 $band [expr {$west + 88.42 - $m12_mid}]] \
        [list TopMetal1 [expr {$north + 7.0 - $vss1_top - 8.64}] 20.38] [list TopMetal1 7.0 1.7] \
        [list TopMetal1 $gap_w [expr {$riser - $west - $fet - 1.7}]]] \
    "VSS2 band from M12 to the riser in the column gap"
leg B22 VSS2 bar [list [list TopMetal1 $gap_w [expr {$east - 1.7 - $riser}]] [list TopMetal1 7.0 1.7] \
        [list TopMetal1 14.0 [expr {$m22_mid - $east}]]] \
    "VSS2 band from the riser to M22, its source bar and the VSS2 diode's bar"
set gap1_w [expr {7.0 + 88.4 - 66.0}]
leg B1G VSS1 bar [list [list TopMetal1 $band [expr {$m21_mid - $east - 20.38}]] \
        [list TopMetal1 [expr {27.56 + 1.84 + 7.0}] 20.38] [list TopMetal1 7.0 1.7] \
        [list TopMetal1 $gap1_w [expr {$east - 1.7 - $gap1}]]] \
    "VSS1 band from M21 to the middle of the column gap"
leg B11 VSS1 bar [list [list TopMetal1 $gap1_w [expr {$gap1 - $west - $fet - 1.7}]] [list TopMetal1 7.0 1.7] \
        [list TopMetal1 14.0 [expr {$west + $fet - $m11_mid}]]] \
    "VSS1 band from the column gap to M11, its source bar and the VSS1 diode's bar"
leg B1W VSS1 bar [list [list TopMetal1 14.0 [expr {$m11_mid - 2.0}]]] \
    "VSS1 band from M11 to the column up the west edge (drv1, the steering ring, the detector)"

set file [open build/layout/norquad_pins.spice w]
puts $file "* Generated by layout/norquad.tcl (make macro): each pin's rail, the drawn bus legs of its"
puts $file "* cross path from the pin to the BigFET (VDD1 and VSS2 through M12, VDD2 and VSS1 through M21)."
puts $file ".subckt norquad_pins VDD1 VSS1 VDD2 VSS2 VDD1_IN VSS1_IN VDD2_IN VSS2_IN"
foreach net {VDD1 VSS1 VDD2 VSS2} name {A12 B21 A21 B12} {
    lassign [dict get $bus $name] mohm ph
    puts $file [format "XR%s %s %s_L Rparasitic R=%.4f" $net $net $net [expr {$mohm / 1000.0}]]
    puts $file [format "L%s %s_L %s_IN %.3fp" $net $net $net $ph]
    puts [format "rail %-5s %5.1f mohm  %5.1f pH" $net $mohm $ph]
}
puts $file ".ends norquad_pins"

# The isolated p-well's junctions for the kit's isolbox: the rectangle with the nBuLay's drawn
# area and perimeter.
set area 0
foreach r $nbulay {lassign $r x1 y1 x2 y2; set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]}
set half [expr {$nbulay_perimeter / 4.0}]
set long [expr {$half + sqrt($half * $half - $area)}]
set short [expr {$area / $long}]
puts $file "* the isolated p-well: nBuLay [format %.0f $area] um2 within [format %.0f $nbulay_perimeter] um of edge"
puts $file ".subckt norquad_well VSS2 VDD2 VSS1"
puts $file [format "xiso VSS2 VDD2 VSS1 isolbox w=%.1fu l=%.1fu" $long $short]
puts $file ".ends norquad_well"
puts [format "isolbox w %.1f um l %.1f um (nBuLay %.0f um2, edge %.0f um)" $long $short $area $nbulay_perimeter]
close $file

select top cell
puts [format "cell norquad %.2f x %.2f um, %.4f mm2" {*}[box size] [expr {[lindex [box size] 0] * [lindex [box size] 1] / 1e6}]]
gds write build/gds/norquad.gds
file mkdir build/lef
lef write build/lef/norquad.lef -hide
if {[feedback count] > 0} {
    puts "norquad: [feedback count] CIF errors, GDS removed"
    file delete build/gds/norquad.gds
}
quit -noprompt
