# Model sweeps beside transistor points at every corner, into runs/sweep.txt (make sweep)

source [file join [file dirname [info script]] fit.tcl]

set stress_currents {0.25 0.5 0.75 1.0 1.25 1.5 1.75 2.0}
set stress_paths {p11 p12 p22 p21 pgg}
set xtor_currents {0.25 1.0 2.0}
set ramp_times {100e-9 300e-9 1e-6 3e-6 10e-6 30e-6 100e-6}
set xtor_ramps {100e-9 1e-6 3e-6 10e-6 100e-6}
set hotplug_ramps {1e-6 3e-6}
set domains {vdd1 vdd2 both}
set deck_seconds 120

# ---- Arithmetic and parsing

# error of the model against the transistors, in % of the transistors' figure (signed)
proc error_pct {model xtor} {
    foreach value [list $model $xtor] {
        if {![string is double -strict $value]} {
            error "error %: $value is not a number"
        }
    }
    if {$xtor <= 0} {
        error "error %: the transistors' figure $xtor is not positive"
    }
    return [expr {100.0 * ($model - $xtor) / $xtor}]
}

# the entry {label value} whose value is largest in size, first of equals
proc worst {entries} {
    if {[llength $entries] == 0} {
        error "worst: nothing to compare"
    }
    set best {}
    foreach entry $entries {
        lassign $entry label value
        if {![string is double -strict $value]} {
            error "worst: $label has no number ($value)"
        }
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $label $value]
        }
    }
    return $best
}

# the entry {label value} whose value is highest, first of equals
proc highest {entries} {
    if {[llength $entries] == 0} {
        error "highest: nothing to compare"
    }
    set best {}
    foreach entry $entries {
        lassign $entry label value
        if {![string is double -strict $value]} {
            error "highest: $label has no number ($value)"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $label $value]
        }
    }
    return $best
}

# the BigFET gates' state from their highest voltage: off up to off_max, fired from fired_min
proc gate_state {gate off_max fired_min} {
    foreach value [list $gate $off_max $fired_min] {
        if {![string is double -strict $value]} {
            error "gate state: $value is not a number"
        }
    }
    if {$off_max >= $fired_min} {
        error "gate state: off ($off_max V) must lie below fired ($fired_min V)"
    }
    if {$gate <= $off_max} {
        return off
    }
    if {$gate >= $fired_min} {
        return fired
    }
    return "partly on"
}

# how many {transistors model} pairs of gate states differ
proc disagreements {pairs} {
    set count 0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "disagreements: $pair is no pair of states"
        }
        if {[lindex $pair 0] ne [lindex $pair 1]} {
            incr count
        }
    }
    return $count
}

# names of figures and runs: 0.25 A is 0p25a, 2 A is 2a; 100e-9 s is 100ns, 1e-6 s is 1us
proc stress_tag {current} {
    if {![string is double -strict $current] || $current <= 0} {
        error "stress tag: $current is not a current"
    }
    set text [string trimright [string trimright [format %.3f $current] 0] .]
    return "[string map {. p} $text]a"
}

proc ramp_tag {seconds} {
    if {![string is double -strict $seconds] || $seconds <= 0} {
        error "ramp tag: $seconds is not a time"
    }
    foreach {scale unit} {1e-6 us 1e-9 ns} {
        set count [expr {$seconds / $scale}]
        if {$count >= 1 - 1e-9} {
            set whole [expr {round($count)}]
            if {abs($count - $whole) > 1e-6 * $count} {
                error "ramp tag: $seconds s is no whole number of $unit"
            }
            return "$whole$unit"
        }
    }
    error "ramp tag: $seconds s is under 1 ns"
}

# names of the ramp figures, each domain's peak, settle and gate, with the ramp's tag after the
# domain where tags are given (benches/ramp_time.sp) and none for one run a ramp (the model deck)
proc ramp_names {domains {tags {{}}}} {
    set names {}
    foreach tag $tags {
        foreach domain $domains {
            set stem [expr {$tag eq "" ? $domain : "${domain}_$tag"}]
            foreach figure {peak_ma settle_ua gate_v} {
                lappend names ${stem}_$figure
            }
        }
    }
    return $names
}

# one key of a locked row, as a number
proc row_limit {text row key} {
    foreach block [toml_blocks $text spec] {
        if {[dict exists $block name] && [dict get $block name] eq $row} {
            if {![dict exists $block $key]} {
                error "row $row has no $key"
            }
            set value [dict get $block $key]
            if {![string is double -strict $value]} {
                error "row $row: $key = $value is not a number"
            }
            return $value
        }
    }
    error "no row $row in the limits"
}

# a deck's blanks filled in; one left over is an error
proc fill_blanks {text blanks} {
    set text [string map $blanks $text]
    if {[regexp {@[A-Z0-9]+@} $text blank]} {
        error "$blank left unfilled"
    }
    return $text
}

# ---- Runs

# the first line of a command's output
proc first_line {text} {
    return [string trim [lindex [split [string trim $text] \n] 0]]
}

# one model deck: fill, run in the corner's folder, return its figures or raise the reason
proc model_run {deck name blanks names} {
    global root work deck_seconds
    set text [fill_blanks [read_file [file join $root model decks $deck.sp]] $blanks]
    set path [file join $work $name.sp]
    write_file $path $text
    set failed [catch {exec -ignorestderr timeout $deck_seconds ngspice -b $path 2>@1} output options]
    write_file [file join $work $name.log] $output
    if {$failed} {
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" && [lindex [dict get $options -errorcode] 2] == 124} {
            error "ngspice ran over $deck_seconds s (see $work/$name.log)"
        }
        error "ngspice failed: [first_line $output] (see $work/$name.log)"
    }
    set reason [run_failure $output]
    if {$reason ne ""} {
        error "$reason (see $work/$name.log)"
    }
    return [figures $output $names]
}

# one transistor bench through signoff: its run log, or raise signoff's message
proc xtor_run {config bench corner} {
    global work
    set out [file join $work $bench]
    if {[catch {exec -ignorestderr signoff sim $config $bench --corner $corner --out $out 2>@1} output]} {
        error "signoff sim failed: [first_line $output]"
    }
    set log [file join $out spec $bench $corner run.log]
    if {![file exists $log]} {
        error "signoff sim left no log $log"
    }
    return [read_file $log]
}

# the same, with the figures asked for: {log figures}
proc xtor_figures {config bench corner names} {
    set log [xtor_run $config $bench $corner]
    return [list $log [figures $log $names]]
}

# ---- The sweep

proc main {argv} {
    global root work stress_currents stress_paths xtor_currents ramp_times xtor_ramps hotplug_ramps domains
    set root [pwd]
    # transistor points on the configuration given, else on the project's
    set config [expr {[llength $argv] > 0 ? [lindex $argv 0] : "signoff/norquad.toml"}]
    set osdi [file join $root build model norquad.osdi]
    set limits [read_file [file join $root signoff norquad.limits.toml]]
    set corners [corner_names $limits]
    set off_max [row_limit $limits ramp_gates_off max]
    set fired_min [row_limit $limits fires_cross min]
    set failures 0
    set record {}
    set summary {}

    lappend record "# make sweep: the model's stress and ramp sweeps at every corner, each beside transistor points"
    lappend record "# model: model/norquad.va (build/model/norquad.osdi) with the card that the model bench fitted at the corner, plain ngspice"
    lappend record "# transistors: every leaf extracted, through signoff sim on $config"
    lappend record "# stress: 100 ns, 10 ns rise, open circuit 50 ohm x I + 5 V, ties as benches/paths.sp; vclamp_v is the highest path voltage and idut_a the lowest current from 20 to 100 ns"
    lappend record "# ramp: 0 to 3.6 V from 1 us behind 2 ohm, one domain with the other held at 0 V (vdd1, vdd2) or both together, each supply behind its own 2 ohm (both: the total drawn from the two supplies); peak_ma over the ramp and 10 us after, settle_ua the highest current 10 to 20 us after the ramp (standby included)"
    lappend record "# gates: off at or below $off_max V (ramp_gates_off), fired at or above $fired_min V (fires_cross), partly on between; err_pct is (model - transistors) / transistors"

    foreach corner $corners {
        set work [file join build sweep $corner]
        file delete -force $work
        file mkdir $work

        # fitted card
        set card [file join build fit $corner norquad_fit.spice]
        lappend record "" "## $corner: make $card"
        set params {}
        if {[catch {exec -ignorestderr make $card 2>@1} output]} {
            set fit_failure "fit failed: [fit_reason $output]"
            lappend record "failed: $fit_failure"
            incr failures
        } elseif {[catch {card_read [read_file [file join $root $card]]} params]} {
            set fit_failure "card unreadable: $params"
            lappend record "failed: $fit_failure"
            set params {}
            incr failures
        } else {
            set fit_failure ""
            set line "card: [string trim [lindex [split [read_file [file join $root $card]] \n] 0] {* }]"
            if {[dict exists $params k] && [dict exists $params vtn]} {
                append line ", trip k = [dict get $params k] above vtn = [dict get $params vtn] V"
            }
            lappend record $line
        }
        set blanks [dict create @ROOT@ $root @OSDI@ $osdi @MODEL@ [file join $root $card]]
        set missing {}
        foreach name {k vs vtn vw} {
            if {![dict exists $params $name]} {
                lappend missing $name
            }
        }

        # stress on the model, one run a current
        lappend record "" "## $corner, model: stress sweep, ngspice -b model/decks/sweep_stress.sp, one run a current"
        lappend record [string trimright [format "%-10s" current_a][join [lmap path $stress_paths {format "%-22s" "$path vclamp_v/idut_a"}] ""]]
        set model_stress {}
        foreach current $stress_currents {
            set tag [stress_tag $current]
            set names {}
            foreach path $stress_paths {
                lappend names vclamp_${path}_v idut_${path}_a
            }
            if {$fit_failure ne ""} {
                set status 1
                set run "no card ($fit_failure)"
            } else {
                set status [catch {model_run sweep_stress stress_$tag [dict merge $blanks [dict create @ISTRESS@ $current]] $names} run]
            }
            if {$status} {
                lappend record "[format %-10s $current]failed: $run"
                incr failures
                continue
            }
            set line [format "%-10s" $current]
            foreach path $stress_paths {
                set v [dict get $run vclamp_${path}_v]
                set i [dict get $run idut_${path}_a]
                dict set model_stress $tag $path [list $v $i]
                append line [format "%-22s" "[fmt $v] / [fmt $i]"]
            }
            lappend record [string trimright $line]
        }

        # stress on transistors, three currents
        lappend record "" "## $corner, transistors: signoff sim $config paths --corner $corner"
        lappend record [format "%-10s%-6s%-12s%-12s%-10s%-12s%-12s%s" current_a path vclamp_v model_v err_pct idut_a model_a note]
        set errors {}
        set names {}
        foreach current $xtor_currents {
            foreach path $stress_paths {
                lappend names vclamp_${path}_[stress_tag $current]_v idut_${path}_[stress_tag $current]_a
            }
        }
        if {[catch {xtor_figures $config paths $corner $names} result]} {
            foreach current $xtor_currents {
                lappend record "[format %-10s $current]failed: $result"
                incr failures
            }
        } else {
            lassign $result log xtor
            foreach current $xtor_currents {
                set tag [stress_tag $current]
                set note ""
                if {[regexp -line "^\\s*t_bvdss_${tag}_ns\\s*=\\s*(\\S+)" $log -> t]} {
                    set note "stopped above 5.3 V at [fmt $t] ns"
                }
                foreach path $stress_paths {
                    set v [dict get $xtor vclamp_${path}_${tag}_v]
                    set i [dict get $xtor idut_${path}_${tag}_a]
                    if {[dict exists $model_stress $tag $path]} {
                        lassign [dict get $model_stress $tag $path] mv mi
                        set err [error_pct $mv $v]
                        lappend errors [list "$path at $current A" $err]
                        lappend record [string trimright [format "%-10s%-6s%-12s%-12s%-10s%-12s%-12s%s" $current $path \
                            [fmt $v] [fmt $mv] [format %+.2f $err] [fmt $i] [fmt $mi] $note]]
                    } else {
                        lappend record [string trimright [format "%-10s%-6s%-12s%-12s%-10s%-12s%-12s%s" $current $path \
                            [fmt $v] failed - [fmt $i] failed $note]]
                    }
                }
            }
        }

        # ramps on the model, one run a ramp time
        lappend record "" "## $corner, model: ramp sweep, ngspice -b model/decks/sweep_ramp.sp, one run a ramp time"
        lappend record [format "%-8s%-8s%-12s%-12s%-10s%s" ramp domain peak_ma settle_ua gate_v gates]
        set model_ramp {}
        foreach seconds $ramp_times {
            set tag [ramp_tag $seconds]
            set names [ramp_names $domains]
            if {$fit_failure ne ""} {
                set status 1
                set run "no card ($fit_failure)"
            } elseif {[llength $missing] > 0} {
                set status 1
                set run "the card has no [join $missing {, }] for the gate"
            } else {
                set status [catch {model_run sweep_ramp ramp_$tag [dict merge $blanks [dict create @TRAMP@ $seconds \
                    @K@ [dict get $params k] @VS@ [dict get $params vs] @VTN@ [dict get $params vtn] \
                    @VW@ [dict get $params vw]]] $names} run]
            }
            if {$status} {
                lappend record "[format %-8s $tag]failed: $run"
                incr failures
                continue
            }
            foreach domain $domains {
                set peak [dict get $run ${domain}_peak_ma]
                set settle [dict get $run ${domain}_settle_ua]
                set gate [dict get $run ${domain}_gate_v]
                dict set model_ramp $tag $domain [list $peak $settle $gate]
                lappend record [format "%-8s%-8s%-12s%-12s%-10s%s" $tag $domain [fmt $peak] [fmt $settle] [fmt $gate] \
                    [gate_state $gate $off_max $fired_min]]
            }
        }

        # ramps on transistors
        lappend record "" "## $corner, transistors: signoff sim $config ramp_time --corner $corner"
        lappend record [format "%-8s%-8s%-11s%-11s%-10s%-11s%-11s%-10s%-10s%-11s%s" ramp domain \
            peak_ma model_ma err_pct settle_ua model_ua gate_v model_v gates model]
        set names [ramp_names $domains [lmap seconds $xtor_ramps {ramp_tag $seconds}]]
        set hotplug_tags [lmap seconds $hotplug_ramps {ramp_tag $seconds}]
        set ramp_errors {}
        set states {}
        set hotplug_errors {}
        set hotplug_states {}
        if {[catch {xtor_figures $config ramp_time $corner $names} result]} {
            foreach seconds $xtor_ramps {
                lappend record "[format %-8s [ramp_tag $seconds]]failed: $result"
                incr failures
            }
        } else {
            lassign $result log xtor
            foreach seconds $xtor_ramps {
                set tag [ramp_tag $seconds]
                foreach domain $domains {
                    set peak [dict get $xtor ${domain}_${tag}_peak_ma]
                    set settle [dict get $xtor ${domain}_${tag}_settle_ua]
                    set gate [dict get $xtor ${domain}_${tag}_gate_v]
                    set state [gate_state $gate $off_max $fired_min]
                    if {[dict exists $model_ramp $tag $domain]} {
                        lassign [dict get $model_ramp $tag $domain] mpeak msettle mgate
                        set perr [error_pct $mpeak $peak]
                        set mstate [gate_state $mgate $off_max $fired_min]
                        lappend ramp_errors [list "$domain $tag" $perr]
                        lappend states [list $state $mstate]
                        if {$tag in $hotplug_tags} {
                            lappend hotplug_errors [list "$domain $tag" $perr]
                            lappend hotplug_states [list $state $mstate]
                        }
                        set row [list [fmt $mpeak] [format %+.1f $perr] [fmt $settle] [fmt $msettle] [fmt $gate] [fmt $mgate] $state $mstate]
                    } else {
                        set row [list failed - [fmt $settle] failed [fmt $gate] failed $state failed]
                    }
                    lappend record [string trimright [format "%-8s%-8s%-11s%-11s%-10s%-11s%-11s%-10s%-10s%-11s%s" $tag $domain [fmt $peak] {*}$row]]
                }
            }
        }

        # corner summary
        if {[llength $errors] > 0} {
            lassign [worst $errors] label err
            lappend summary "$corner: worst stress error [format %+.2f $err] % ($label) over [llength $errors] points"
        } else {
            lappend summary "$corner: no stress point compared"
        }
        if {[llength $ramp_errors] > 0} {
            lassign [worst $ramp_errors] label err
            lappend summary "$corner: worst ramp peak error [format %+.1f $err] % ($label) over [llength $ramp_errors] points"
            lappend summary "$corner: gate states differ at [disagreements $states] of [llength $states] ramp points"
        } else {
            lappend summary "$corner: no ramp point compared"
        }
        if {[llength $hotplug_errors] > 0} {
            lassign [worst $hotplug_errors] label err
            lappend summary "$corner: at [join $hotplug_tags { and }], worst ramp peak error [format %+.1f $err] % ($label) over [llength $hotplug_errors] points, gate states differ at [disagreements $hotplug_states]"
        } else {
            lappend summary "$corner: no ramp point compared at [join $hotplug_tags { and }]"
        }
        set clamps {}
        foreach current $stress_currents {
            foreach path $stress_paths {
                if {[dict exists $model_stress [stress_tag $current] $path]} {
                    lappend clamps [list "$path at $current A" [lindex [dict get $model_stress [stress_tag $current] $path] 0]]
                }
            }
        }
        if {[llength $clamps] > 0} {
            lassign [highest $clamps] label v
            lappend summary "$corner: highest model clamp voltage [fmt $v] V ($label)"
        }
    }

    lappend record "" "## summary"
    lappend record {*}$summary
    lappend record "failed points: $failures"
    file mkdir [file join $root runs]
    write_file [file join $root runs sweep.txt] "[join $record \n]\n"
    puts [join $record \n]
    return [expr {$failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [main $argv]
}
