# norquad_detector: interdigitated rppd pair in a VSS1 ring, beside a 2 x 2 MIM array

cellname rename (UNNAMED) norquad_detector
load norquad_detector
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    select area label
    port make
    select clear
}

# instance origin to (x, y)
proc place {name x y} {
    select cell $name
    set b [box values]
    move e [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]um
    move n [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]um
    select clear
}

proc report {what layer w l} {
    puts [format "strap %-20s %-10s w %6.2f um  l %6.2f um" $what $layer $w $l]
}

# ---- Resistor row
# 26 segments of 1 x 85.8 um: D A B B A A B B A ... A B B A D, A = R1, B = R2.
# Each resistor is 12 segments in series, 1,030 um of rppd, about 266 kohm.
set lseg 85.8
set pitch 1.48
set rp [dict merge [sg13g2::rppd_defaults] \
    [list w 1 l $lseg nx 26 guard 0 bar 0 vias 0]]
magic::gencell sg13g2::rppd rrow {*}$rp
place rrow 0 0

proc xseg {k} { return [expr {($k - 12.5) * $::pitch}] }

# The generator puts each head's contact row 0.28 um past the body, under a
# Metal1 pad 0.96 x 0.16 um.
set yhead [expr {$lseg / 2.0 + 0.28}]

proc span {side a b} {
    set a [expr {$side * $a}]
    set b [expr {$side * $b}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc head_bar {k1 k2 side} {
    lassign [span $side [expr {$::yhead - 0.08}] [expr {$::yhead + 0.08}]] y1 y2
    rect metal1 [expr {[xseg $k1] - 0.48}] $y1 [expr {[xseg $k2] + 0.48}] $y2
}

proc head_via {k side} {
    set x [xseg $k]
    lassign [span $side [expr {$::yhead - 0.08}] [expr {$::yhead + 0.62}]] y1 y2
    rect metal1 [expr {$x - 0.48}] $y1 [expr {$x + 0.48}] $y2
    lassign [span $side [expr {$::yhead + 0.17}] [expr {$::yhead + 0.57}]] y1 y2
    rect via1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

proc head_m2 {k1 k2 side} {
    head_via $k1 $side
    head_via $k2 $side
    lassign [span $side [expr {$::yhead + 0.12}] [expr {$::yhead + 0.62}]] y1 y2
    rect metal2 [expr {[xseg $k1] - 0.48}] $y1 [expr {[xseg $k2] + 0.48}] $y2
}

# series links: neighbours on Metal1, links over a pair on Metal2
foreach k {4 8 12 16 20} {
    head_bar $k [expr {$k + 1}] 1
    head_m2 [expr {$k - 1}] [expr {$k + 2}] 1
}
foreach k {2 6 10 14 18 22} {
    head_bar $k [expr {$k + 1}] -1
    head_m2 [expr {$k - 1}] [expr {$k + 2}] -1
}

# ---- Substrate ring, VSS1
set rx 21.5
set ry [expr {$lseg / 2.0 + 3.25}]
foreach {x1 y1 x2 y2} [list \
        -$rx [expr {$ry - 0.5}] $rx $ry \
        -$rx -$ry $rx [expr {0.5 - $ry}] \
        -$rx -$ry [expr {0.5 - $rx}] $ry \
        [expr {$rx - 0.5}] -$ry $rx $ry] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# dummies at both ends, and R1's foot
foreach {k side} {0 1 0 -1 25 1 25 -1 24 1} {
    lassign [span $side [expr {$yhead - 0.08}] [expr {$ry - 0.2}]] y1 y2
    rect metal1 [expr {[xseg $k] - 0.48}] $y1 [expr {[xseg $k] + 0.48}] $y2
}

# ---- MIM array
# Units of 29 x 29 um: the generator adds 0.6 um of Metal5 round each and
# spaces the plates 0.6 um. Columns are joined by its TopMetal1 and Metal5 tabs.
set unit 29
set cpitch [expr {$unit + 1.8}]
set xm 55.0
set cp [dict merge [sg13g2::cap_cmim_defaults] [list w $unit l $unit nx 2 ny 2]]
magic::gencell sg13g2::cap_cmim cmim {*}$cp
place cmim $xm 0
set xc0 [expr {$xm - $cpitch / 2.0}]
set xc1 [expr {$xm + $cpitch / 2.0}]
set yedge [expr {$cpitch - 0.3}]

# TRIG and VOR straps clear both the ring and the plates
set yclear [expr {max($ry + 3.5, $yedge + 2.0)}]

# ---- TRIG: R1 and R2 heads, Metal2 over the ring, stack to the top plates
set ytrig0 $yclear
set ytrig1 [expr {$yclear + 2.5}]
head_bar 1 2 1
head_via 1 1
head_via 2 1
set xt0 [expr {[xseg 1] - 0.48}]
set xt1 [expr {[xseg 2] + 0.48}]
rect metal2 $xt0 [expr {$yhead + 0.12}] $xt1 $ytrig1
foreach layer {metal3 metal4 metal5} {
    rect $layer $xt0 $ytrig0 $xt1 $ytrig1
}
foreach via {via2 via3 via4 via5} {
    rect $via [expr {$xt0 + 0.2}] [expr {$ytrig0 + 0.3}] [expr {$xt1 - 0.2}] [expr {$ytrig1 - 0.3}]
}
rect metal6 $xt0 $ytrig0 [expr {$xc1 + 0.82}] $ytrig1
foreach xc [list $xc0 $xc1] {
    rect metal6 [expr {$xc - 0.82}] $yedge [expr {$xc + 0.82}] $ytrig0
}
report "TRIG top plates" TopMetal1 [expr {$ytrig1 - $ytrig0}] [expr {$xc1 + 0.82 - $xt0}]
report "TRIG plate risers" TopMetal1 1.64 [expr {$ytrig0 - $yedge}]
report "TRIG riser" Metal2 [expr {$xt1 - $xt0}] [expr {$ytrig1 - $yhead}]

# ---- VSS2: R2's foot to the top edge
set ytop [expr {$ytrig1 + 2.0}]
head_via 23 1
rect metal2 [expr {[xseg 23] - 0.48}] [expr {$yhead + 0.12}] [expr {[xseg 23] + 0.48}] $ytop
report "VSS2 riser" Metal2 0.96 [expr {$ytop - $yhead}]

# ---- VOR: bottom plates on Metal5
set yvor0 [expr {-$yclear - 2.5}]
set yvor1 [expr {-$yclear}]
foreach xc [list $xc0 $xc1] {
    rect metal5 [expr {$xc - 0.5}] $yvor1 [expr {$xc + 0.5}] -$yedge
}
rect metal5 [expr {$xc0 - 0.5}] $yvor0 [expr {$xc1 + 0.5}] $yvor1
report "VOR bottom plates" Metal5 [expr {$yvor1 - $yvor0}] [expr {$xc1 - $xc0 + 1.0}]
report "VOR plate risers" Metal5 1.00 [expr {-$yedge - $yvor1}]

# ---- Ports
pin VOR metal5 $xm [expr {($yvor0 + $yvor1) / 2.0}]
pin TRIG metal6 $xm [expr {($ytrig0 + $ytrig1) / 2.0}]
pin VSS1 metal1 0 [expr {0.25 - $ry}]
pin VSS2 metal2 [xseg 23] [expr {$ytop - 0.3}]

select top cell
set b [box values]
puts [format "cell norquad_detector %.2f x %.2f um" \
    [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
select clear

gds write build/gds/norquad_detector.gds
quit -noprompt
