# Two rows of 100 fingers of 15 um sg13_hv NMOS with their straps, shared by the BigFET and
# the ground diodes: helpers, the generator's geometry, and finger_rows, which draws the rows
# and returns the band edges.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hole {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

proc place {name device params x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $params]
}

# Cuts in a via region sit 0.06 um inside the metal on every side.
proc cuts {via x1 y1 x2 y2} {
    rect $via [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc strap {net layer width length what} {
    puts [format "strap %s %-16s width %7.2f um  length %7.2f um  %5.2f sq  %s" \
        $net $layer $width $length [expr {$length / $width}] $what]
}

# The generator's geometry at l = 0.45 um and w = 15 um, from a row's origin (the centre
# line of its p+ ring): source and drain strips at 0.51 + 0.83 k, even k drain, with their
# Metal2 from 1.36 to 14.82; gate bars with Metal2 from 0.225 to 0.515 and from 15.665 to
# 15.955; ring 0.3 wide, 16.18 tall.
set fingers 100
set fingerpitch 0.83
set strip0 0.51
set striplow 1.36
set striphigh 14.82
set ringw [expr {$fingerpitch * ($fingers - 4) + 4.34}]
set ringh 16.18

# Rows at x0, y0 in a cell width wide; gap is the Metal5 spacing round the drain band.
# Returns y1 (row 1's origin), the gate spines and the band edges: source below row 0's
# middle, drain across the ring between the rows, source above row 1's middle.
proc finger_rows {x0 y0 width gap} {
    global fingers fingerpitch strip0 striplow striphigh ringw ringh
    set y1 [expr {$y0 + $ringh}]

    # Source and drain vias cover 90 % of each finger: at full length their Metal2 ends
    # 0.15 um from the generator's Metal2 gate bar (M2.b).
    set fet {w 15 l 0.45 nf 100 guard 1 conn_gates 1 doports 0 viasrc 90 viadrn 90}
    place row0 sg13_hv_nmos $fet $x0 $y0
    place row1 sg13_hv_nmos $fet $x0 $y1

    # Gate bars widened on Metal2 and joined by a spine at each end of the rows
    set spinew [expr {$x0 - 1.6}]
    set spinee [expr {$x0 + $ringw + 0.8}]
    foreach y [list $y0 $y1] {
        rect m2 [expr {$x0 + 0.3}] [expr {$y + 0.225}] [expr {$x0 + $ringw - 0.3}] [expr {$y + 0.95}]
        rect m2 [expr {$x0 + 0.3}] [expr {$y + 15.1}] [expr {$x0 + $ringw - 0.3}] [expr {$y + 15.955}]
        rect m2 $spinew [expr {$y + 0.225}] [expr {$spinee + 0.8}] [expr {$y + 0.95}]
        rect m2 $spinew [expr {$y + 15.1}] [expr {$spinee + 0.8}] [expr {$y + 15.955}]
    }
    rect m2 $spinew [expr {$y0 + 0.225}] [expr {$spinew + 0.8}] [expr {$y1 + 15.955}]
    rect m2 $spinee [expr {$y0 + 0.225}] [expr {$spinee + 0.8}] [expr {$y1 + 15.955}]

    # Band edges
    set s0low [expr {$y0 - 1.6}]
    set s0high [expr {$y0 + 7.8}]
    set dlow [expr {$s0high + $gap}]
    set dhigh [expr {2 * $y1 - $dlow}]
    set s1low [expr {2 * $y1 - $s0high}]
    set s1high [expr {2 * $y1 - $s0low}]

    # Ring ties to the source bands. The ring's own Metal1 runs 0.185 um from the gate bar,
    # so the wide tie meets it through narrow necks (M1.e).
    set tx1 [expr {$x0 + 1.0}]
    set tx2 [expr {$x0 + $ringw - 1.0}]
    set ytop [expr {$y1 + $ringh}]
    foreach {low high} [list $s0low [expr {$y0 - 0.35}] [expr {$ytop + 0.35}] $s1high] {
        rect m1 $tx1 $low $tx2 $high
        rect m2 $tx1 $low $tx2 $high
        cuts via1 $tx1 $low $tx2 $high
        cuts via2 $tx1 $low $tx2 $high
    }
    for {set x $tx1} {$x + 0.2 <= $tx2} {set x [expr {$x + 2.0}]} {
        rect m1 $x [expr {$y0 - 0.35}] [expr {$x + 0.2}] $y0
        rect m1 $x $ytop [expr {$x + 0.2}] [expr {$ytop + 0.35}]
    }

    # Source and drain bands on Metal3 and Metal4
    set bx1 [expr {$x0 - 0.46}]
    set bx2 [expr {$x0 + $ringw + 0.46}]
    foreach m {m3 m4} {
        rect $m $bx1 $s0low $bx2 $s0high
        rect $m $bx1 $s1low $bx2 $s1high
        rect $m 0 $dlow $width $dhigh
    }
    cuts via3 $bx1 $s0low $bx2 $s0high
    cuts via3 $bx1 $s1low $bx2 $s1high
    cuts via3 0 $dlow $width $dhigh
    cuts via4 $bx1 $s0low $bx2 $s0high
    cuts via4 $bx1 $s1low $bx2 $s1high

    # Finger strips onto the bands, each via 0.06 um inside its band and its strip's ends
    for {set k 0} {$k <= $fingers} {incr k} {
        set x1 [expr {$x0 + $strip0 + $k * $fingerpitch - 0.1}]
        set x2 [expr {$x1 + 0.2}]
        if {$k % 2 == 0} {
            rect via2 $x1 [expr {$dlow + 0.06}] $x2 [expr {$y0 + $striphigh - 0.06}]
            rect via2 $x1 [expr {$y1 + $striplow + 0.06}] $x2 [expr {$dhigh - 0.06}]
        } else {
            rect via2 $x1 [expr {$y0 + $striplow + 0.06}] $x2 [expr {$s0high - 0.06}]
            rect via2 $x1 [expr {$s1low + 0.06}] $x2 [expr {$y1 + $striphigh - 0.06}]
        }
    }
    return [dict create y1 $y1 spinew $spinew spinee $spinee s0low $s0low s0high $s0high \
        dlow $dlow dhigh $dhigh s1low $s1low s1high $s1high]
}
