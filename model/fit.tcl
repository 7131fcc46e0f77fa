# Fits of the model's parameters to block runs: the arithmetic, kept apart from the runs,
# and the readers that the model bench, the sweep, the DR-6 record and the shut-off study share

# whole files
proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc tcl::mathfunc::atanh {x} {
    return [expr {0.5 * log((1.0 + $x) / (1.0 - $x))}]
}

# figures printed as "name = number", as a dict; a name asked for must be there and be a number
proc figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name in the run's output"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "figure $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# the diode pair's width over the cross pair's, from the steering cell's netlist (MD1, MX1)
proc diode_share {netlist} {
    foreach device {XMD1 XMX1} {
        if {![regexp -line "^$device \\S+ \\S+ \\S+ \\S+ sg13_hv_pmos .*\\mw=(\\S+)u\\M" $netlist -> width]} {
            error "no $device with a width in um in the steering cell's netlist"
        }
        if {![string is double -strict $width] || $width <= 0} {
            error "$device: width $width is not a positive number"
        }
        set w($device) $width
    }
    return [expr {double($w(XMD1)) / $w(XMX1)}]
}

# straight line V = V0 + I Ron through two (I, V) points, in either order
proc line_fit {p q} {
    lassign $p i1 v1
    lassign $q i2 v2
    if {abs($i2 - $i1) < 1e-3 * max(abs($i1), abs($i2))} {
        error "line fit: the two currents are equal ($i1, $i2)"
    }
    set ron [expr {($v2 - $v1) / ($i2 - $i1)}]
    if {$ron <= 0} {
        error "line fit: voltage falls as current rises ($p, $q)"
    }
    set v0 [expr {$v1 - $i1 * $ron}]
    return [list $ron $v0]
}

# knee of I = Isat tanh(V / Vdsat) from one point below saturation
proc knee {isat i v} {
    if {$isat <= 0 || $v <= 0 || $i <= 0} {
        error "knee: current and voltage must be positive (isat $isat, i $i, v $v)"
    }
    set ratio [expr {$i / $isat}]
    if {$ratio >= 1} {
        error "knee: the point is saturated ($i A of $isat A)"
    }
    return [expr {$v / atanh($ratio)}]
}

# linear-region switch I = g (Vgate - Vt) Vds from two gate levels: {g Vt}
proc switch_fit {p q} {
    lassign $p vg1 i1 v1
    lassign $q vg2 i2 v2
    set g1 [expr {$i1 / $v1}]
    set g2 [expr {$i2 / $v2}]
    if {abs($vg2 - $vg1) < 1e-3} {
        error "switch fit: the two gate levels are equal"
    }
    set g [expr {($g2 - $g1) / ($vg2 - $vg1)}]
    if {$g <= 0} {
        error "switch fit: conductance falls as the gate rises ($p, $q)"
    }
    return [list $g [expr {$vg1 - $g1 / $g}]]
}

# smooth step 0.5 (1 + tanh(x / vs)) through its 25 % and 75 % points: {k vs} of a trip k x vsupply
proc trip_fit {vsupply in25 in50 in75} {
    if {!($in25 < $in50 && $in50 < $in75)} {
        error "trip: the output's 25, 50 and 75 % points are out of order ($in25 $in50 $in75)"
    }
    set vs [expr {($in75 - $in25) / (2.0 * atanh(0.5))}]
    return [list [expr {$in50 / $vsupply}] $vs]
}

# decay towards an unknown floor through three samples (t, v) equally spaced in time, in any
# order: {floor tau}
proc decay_floor {p q r} {
    lassign [lsort -real -index 0 [list $p $q $r]] first second third
    lassign $first t1 v1
    lassign $second t2 v2
    lassign $third t3 v3
    if {$t2 <= $t1 || abs(($t3 - $t2) - ($t2 - $t1)) > 1e-6 * ($t3 - $t1)} {
        error "decay: the three samples are not equally spaced in time"
    }
    set bend [expr {$v1 + $v3 - 2.0 * $v2}]
    if {!($v1 > $v2 && $v2 > $v3) || $bend <= 0} {
        error "decay: the samples do not fall towards a floor ($first, $second, $third)"
    }
    set floor [expr {($v1 * $v3 - $v2 * $v2) / $bend}]
    return [list $floor [expr {($t2 - $t1) / log(($v1 - $floor) / ($v2 - $floor))}]]
}

# detector with both drivers fired and VOR held: R1, R2 and the holds at their DC values, so the
# floor that the holds set stays where it is in silicon; the capacitance on TRIG then follows
# from the decay (C_total / tau = 1 / R1 + 1 / R2 + 2 / Rfb), and its share coupled to VOR
# from the step (its height `since` after the edge). Returns {c ctrig}: C from VOR to TRIG,
# which includes the drivers' input coupling, and TRIG's own to the grounds.
proc detector_fit {r1 r2 rfb step vor since floor tau} {
    if {$r1 <= 0 || $r2 <= 0 || $rfb <= 0 || $tau <= 0 || $since < 0} {
        error "detector: R1, R2, Rfb and tau must be positive ($r1 $r2 $rfb $tau)"
    }
    set share [expr {($floor + ($step - $floor) * exp($since / $tau)) / $vor}]
    if {$share <= 0 || $share > 1} {
        error "detector: TRIG's step is not a share of VOR's ($step of $vor)"
    }
    set total [expr {$tau * (1.0 / $r1 + 1.0 / $r2 + 2.0 / $rfb)}]
    return [list [expr {$share * $total}] [expr {(1.0 - $share) * $total}]]
}

# floor of a trip SMAX(k vsupply, vtn): vtn from the trip at a low supply, where
# SMAX(a, b) = b + w ln(1 + exp((a - b) / w))
proc trip_floor {k vsupply trip w} {
    set ratio [expr {$k * $vsupply}]
    if {$trip <= $ratio + $w} {
        error "trip floor: the trip at $vsupply V ($trip V) is no floor above k x VOR ($ratio V)"
    }
    # solve trip = vtn + w ln(1 + exp((ratio - vtn) / w)) by bisection between ratio and trip
    set low $ratio
    set high $trip
    for {set n 0} {$n < 60} {incr n} {
        set vtn [expr {($low + $high) / 2.0}]
        set value [expr {$vtn + $w * log(1.0 + exp(($ratio - $vtn) / $w))}]
        if {$value > $trip} {
            set high $vtn
        } else {
            set low $vtn
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# rail resistors of the top netlist, by instance: "XRD11 a b Rparasitic R=0.025"
proc rails {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(XR\w+)\s+\S+\s+\S+\s+Rparasitic\s+R\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "rail $name: resistance $value is not a number"
            }
            dict set result [string toupper $name] $value
        }
    }
    return $result
}

# parameters of ".model norquad_fit norquad name=value ..." (continuation lines too), in order
proc card_read {text} {
    set card ""
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.model\s+norquad_fit\s+norquad\M(.*)$} $line -> rest]} {
            set card $rest
            set inside 1
        } elseif {$inside && [regexp {^\s*\+(.*)$} $line -> rest]} {
            append card " $rest"
        } else {
            set inside 0
        }
    }
    if {$card eq ""} {
        error "no .model norquad_fit norquad card"
    }
    set params {}
    foreach pair [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $card =]] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $pair -> name value]} {
            error "card: $pair is no name=value"
        }
        if {![string is double -strict $value]} {
            error "card: $name = $value is not a number"
        }
        dict set params [string tolower $name] $value
    }
    return $params
}

# [[kind]] blocks of a TOML file as dicts, strings unquoted, comments dropped, a list of
# strings as a Tcl list
proc toml_blocks {text kind} {
    set blocks {}
    set current {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend blocks $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current {}
            continue
        }
        if {!$inside || ![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {[regexp {^"([^"]*)"} $value -> quoted]} {
            set value $quoted
        } elseif {[regexp {^\[([^\]]*)\]} $value -> items]} {
            set value [lmap item [split $items ,] {string trim [string trim $item] \"}]
        } else {
            regsub {\s*#.*$} $value {} value
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend blocks $current
    }
    return $blocks
}

# the limits' corner names, in order
proc corner_names {text} {
    set names [lmap block [toml_blocks $text corner] {dict get $block name}]
    if {[llength $names] == 0} {
        error "no \[\[corner\]\] in the limits"
    }
    return $names
}

# the first line of ngspice's output that voids a run, or ""
proc run_failure {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|timestep too small|failed!|non-existent node} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# why a fit failed, from make's output: the first line that is not make's own or an echo
proc fit_reason {output} {
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^(make(\[\d+\])?:|mkdir |signoff sim |cp |test |\|\||child process )} $line]} {
            continue
        }
        return $line
    }
    return "make failed with no message"
}

# a figure for the records, four significant digits
proc fmt {value} {
    return [format %.4g $value]
}
