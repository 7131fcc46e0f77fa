# Timed shut-off on the model (make shutoff): the on-time beside the transistors, then the
# trigger's time constant against the timer's at every corner, into runs/shutoff.txt

source [file join [file dirname [info script]] fit.tcl]

# ---- Study settings

# With the timer the hold is made a latch: R1, R2 and the holds put TRIG's floor at this share
# of VOR, above every corner's trip (k = 0.47-0.48), so that only the timer ends a hold.
set latch_floor 0.6
# R1, R2 and the holds together, times their latch values
set trigger_scales {1.0 0.6 0.4 0.25 0.15}
# the timer's rtimer x ctimer
set timer_rcs {0.5e-6 0.8e-6 1.3e-6 2.0e-6 3.2e-6}
set timer_cap 2e-12
set timer_threshold 1.0
set release_threshold 0.5
# rreset = rtimer / reset_ratio
set reset_ratio 20
set shutoff_ohms 1e3

# the power-up modes' targets: the hot plug's peak current and the on-time
set hotplug_ramp 1e-6
set hotplug_max_ma 5.0
set ontime_min_ns 450

set deck_seconds 120

# ---- Model card

proc card_text {params comment} {
    set card ".model norquad_fit norquad"
    dict for {name value} $params {
        append card " $name=[format %.6g $value]"
    }
    return "* $comment\n$card\n"
}

proc card_value {params name} {
    if {![dict exists $params $name]} {
        error "the card has no $name"
    }
    return [dict get $params $name]
}

# the holds that put TRIG's floor at floor x VOR while both gates are up:
# floor = (2 / rfb) / (2 / rfb + 1 / r1 + 1 / r2)
proc latch_holds {params floor} {
    if {$floor <= 0 || $floor >= 1} {
        error "latch floor $floor is no share of VOR"
    }
    set g [expr {1.0 / [card_value $params r1] + 1.0 / [card_value $params r2]}]
    return [expr {2.0 * (1.0 - $floor) / ($floor * $g)}]
}

# the card with its hold a latch and R1, R2 and the holds scaled together
proc trigger_card {params floor scale} {
    set k [card_value $params k]
    if {$floor <= $k} {
        error "latch floor $floor is not above the trip k = $k"
    }
    set rfb [latch_holds $params $floor]
    dict set params rfb [expr {$scale * $rfb}]
    foreach name {r1 r2} {
        dict set params $name [expr {$scale * [card_value $params $name]}]
    }
    return $params
}

# TRIG's time constant on a ramp: the gates are low, so both holds go to ground
proc ramp_tau {params} {
    set g [expr {1.0 / [card_value $params r1] + 1.0 / [card_value $params r2] + 2.0 / [card_value $params rfb]}]
    return [expr {([card_value $params c] + [card_value $params ctrig]) / $g}]
}

# the card with the timed shut-off on, for a timer time constant rc
proc timer_card {params rc} {
    global timer_cap timer_threshold release_threshold reset_ratio shutoff_ohms
    set rtimer [expr {$rc / $timer_cap}]
    dict set params shutoff 1
    dict set params rtimer $rtimer
    dict set params ctimer $timer_cap
    dict set params vtimer $timer_threshold
    dict set params vrelease $release_threshold
    dict set params rreset [expr {$rtimer / $reset_ratio}]
    dict set params roff $shutoff_ohms
    return $params
}

# a timer charged to vor through rc reaches vtimer after rc ln(1 / (1 - vtimer / vor))
proc timer_ontime {rc vtimer vor} {
    if {$rc <= 0 || $vtimer <= 0} {
        error "timer: rc and threshold must be positive ($rc, $vtimer)"
    }
    if {$vor <= $vtimer} {
        error "timer: VOR ($vor V) never reaches the threshold ($vtimer V)"
    }
    return [expr {$rc * log(1.0 / (1.0 - $vtimer / $vor))}]
}

# ---- Limits

# a row's limit: {min value} or {max value}, and the corners it runs at ("" for every one)
proc row_limit {texts name} {
    foreach text $texts {
        foreach block [toml_blocks $text spec] {
            if {![dict exists $block name] || [dict get $block name] ne $name} {
                continue
            }
            set found {}
            foreach key {min max} {
                if {[dict exists $block $key]} {
                    set value [dict get $block $key]
                    if {![string is double -strict $value]} {
                        error "row $name: $key = $value is not a number"
                    }
                    lappend found $key $value
                }
            }
            if {[llength $found] != 2} {
                error "row $name has no single min or max"
            }
            set corners [expr {[dict exists $block corners] ? [dict get $block corners] : ""}]
            return [list {*}$found $corners]
        }
    }
    error "no row $name"
}

# a corner's supplies: {vdd vdd2}
proc corner_supplies {text name} {
    foreach block [toml_blocks $text corner] {
        if {![dict exists $block name] || [dict get $block name] ne $name} {
            continue
        }
        if {![dict exists $block vdd] || ![dict exists $block params]
            || ![regexp {vdd2\s*=\s*([^\s,\}]+)} [dict get $block params] -> vdd2]} {
            error "corner $name has no vdd and vdd2"
        }
        set vdd [dict get $block vdd]
        foreach value [list $vdd $vdd2] {
            if {![string is double -strict $value]} {
                error "corner $name: supply $value is not a number"
            }
        }
        return [list $vdd $vdd2]
    }
    error "no corner $name"
}

# ---- Verdicts

# pass or fail of a figure against {min value} or {max value}
proc meets {value limit} {
    lassign $limit kind bound
    if {![string is double -strict $value]} {
        error "verdict: $value is not a number"
    }
    switch -- $kind {
        min { return [expr {$value >= $bound}] }
        max { return [expr {$value <= $bound}] }
    }
    error "verdict: $kind is neither min nor max"
}

# the highest and the lowest of some figures, by name from a dict of figures
proc highest_of {figures names} {
    return [tcl::mathfunc::max {*}[lmap name $names {dict get $figures $name}]]
}

proc lowest_of {figures names} {
    return [tcl::mathfunc::min {*}[lmap name $names {dict get $figures $name}]]
}

# the points {scale rc} where every judged row passed; results maps a point to a dict of
# row -> {value pass}; a point that failed to run counts as failed
proc passing {results} {
    set points {}
    dict for {point rows} $results {
        if {[dict size $rows] == 0} {
            continue
        }
        set ok 1
        dict for {row verdict} $rows {
            if {![lindex $verdict 1]} {
                set ok 0
            }
        }
        if {$ok} {
            lappend points $point
        }
    }
    return $points
}

# points common to every list
proc common {lists} {
    if {[llength $lists] == 0} {
        return {}
    }
    set result [lindex $lists 0]
    foreach other [lrange $lists 1 end] {
        set kept {}
        foreach point $result {
            if {$point in $other} {
                lappend kept $point
            }
        }
        set result $kept
    }
    return $result
}

# a window's edges over its points {scale rc}: {scale_low scale_high rc_low rc_high}, or {}
proc edges {points} {
    if {[llength $points] == 0} {
        return {}
    }
    set scales [lmap point $points {lindex $point 0}]
    set rcs [lmap point $points {lindex $point 1}]
    return [list [tcl::mathfunc::min {*}$scales] [tcl::mathfunc::max {*}$scales] \
        [tcl::mathfunc::min {*}$rcs] [tcl::mathfunc::max {*}$rcs]]
}

# rows that failed at every point of a corner: the figures that close its window alone
proc closing_rows {results} {
    set counts {}
    set total 0
    dict for {point rows} $results {
        if {[dict size $rows] == 0} {
            continue
        }
        incr total
        dict for {row verdict} $rows {
            if {![lindex $verdict 1]} {
                dict incr counts $row
            }
        }
    }
    set closing {}
    dict for {row count} $counts {
        if {$count == $total} {
            lappend closing $row
        }
    }
    return $closing
}

# ---- Figures against a reference

# "name = value" lines in a record, with "#" comments, as a dict; an unreadable line fails
proc reference_figures {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "reference: unreadable line '$line'"
        }
        if {![string is double -strict $value]} {
            error "reference: $name = $value is not a number"
        }
        dict set result $name $value
    }
    if {[dict size $result] == 0} {
        error "reference: no figures"
    }
    return $result
}

# figures that differ between a reference and a run, as printed: {name reference run}
proc differences {reference run} {
    set result {}
    dict for {name value} $reference {
        if {![dict exists $run $name]} {
            error "no figure $name in the run"
        }
        set got [dict get $run $name]
        if {![string is double -strict $got]} {
            error "figure $name is not a number: $got"
        }
        if {$got ne $value} {
            lappend result [list $name $value $got]
        }
    }
    dict for {name value} $run {
        if {![dict exists $reference $name]} {
            error "figure $name is not in the reference"
        }
    }
    return $result
}

# ---- Runs

# one model deck: fill its blanks, run ngspice in the folder, return the figures asked for
proc deck_run {folder deck name blanks names} {
    global root deck_seconds
    set text [string map $blanks [read_file [file join $root model decks $deck.sp]]]
    if {[regexp {@[A-Z0-9]+@} $text blank]} {
        error "deck $deck: $blank left unfilled"
    }
    set path [file join $folder $name.sp]
    write_file $path $text
    set failed [catch {exec -ignorestderr timeout $deck_seconds ngspice -b $path 2>@1} output options]
    write_file [file join $folder $name.log] $output
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "$deck: ngspice ran over $deck_seconds s (see $folder/$name.log)"
        }
        error "$deck: ngspice failed (see $folder/$name.log)"
    }
    set reason [run_failure $output]
    if {$reason ne ""} {
        error "$deck: $reason (see $folder/$name.log)"
    }
    if {[catch {figures $output $names} result]} {
        error "$deck: $result (see $folder/$name.log)"
    }
    return $result
}

# the blanks every deck shares, from a card file
proc blanks_for {osdi card params} {
    global root
    return [dict create @ROOT@ $root @OSDI@ $osdi @MODEL@ $card \
        @K@ [card_value $params k] @VS@ [card_value $params vs] \
        @VTN@ [card_value $params vtn] @VW@ [card_value $params vw]]
}

set figure_names {
    det_ontime {ontime_ns tau_ns trip_ns g2off_ns g2_held g1off_ns vhold_v trig40_v trig120_v vor40_v idut_a}
    ontime {ontime_ns ontime_held above20_v vor_v}
    letgo {ontime_ns refires vrail_after_v vclamp_v rise_over_v tend_ns}
    latch {tgates_ns gate_end_v excess_na standby_na ipeak_a}
    hotplug {vdd1_peak_ma vdd1_settle_ua vdd1_gate_v vdd2_peak_ma vdd2_settle_ua vdd2_gate_v both_peak_ma both_settle_ua both_gate_v vor_both_v}
    stress_gates {vclamp_p11_v idut_p11_a vgs_min_p11_v vclamp_p12_v idut_p12_a vgs_min_p12_v vclamp_p22_v idut_p22_a vgs_min_p22_v vclamp_p21_v idut_p21_a vgs_min_p21_v}
    sweep_stress {vclamp_p11_v idut_p11_a vclamp_p12_v idut_p12_a vclamp_p22_v idut_p22_a vclamp_p21_v idut_p21_a vclamp_pgg_v idut_pgg_a}
    dr6_ramp {peak_a_ua settle_a_na standby_a_na gate_a_v vor_a_end_v trig_a_end_v vor_a_late_v trig_a_late_v peak_b_ua settle_b_na standby_b_na gate_b_v vor_b_end_v trig_b_end_v vor_b_late_v trig_b_late_v}
    dr6_preset {vor0_v trig0_v vdd1_0_v vdd2_0_v vor_0p5_v vor_1_v vor_1p5_v vor_2_v}
}

# Every model deck on one card, as "deck.figure = value" lines: the record that shows the
# option off leaves the model's figures as they were. The supplies are the typical corner's.
proc option_figures {osdi card folder} {
    global figure_names
    set params [card_read [read_file $card]]
    set blanks [dict merge [blanks_for $osdi $card $params] \
        [dict create @VDD@ 3.3 @VDD2@ 3.3 @VOR@ 3.3 @VSAME@ 4.5 @VCROSS@ 5.0]]
    set runs {
        det_ontime det_ontime {}
        ontime ontime {}
        letgo letgo {}
        latch latch {}
        hotplug hotplug_1us {@TRAMP@ 1e-6}
        hotplug hotplug_10us {@TRAMP@ 10e-6}
        stress_gates stress_gates_1a {@ISTRESS@ 1.0}
        stress_gates stress_gates_2a {@ISTRESS@ 2.0}
        sweep_stress sweep_stress_1a {@ISTRESS@ 1.0}
        sweep_stress sweep_stress_2a {@ISTRESS@ 2.0}
        dr6_ramp dr6_ramp {}
        dr6_preset dr6_preset {}
    }
    set lines {}
    foreach {deck name extra} $runs {
        set names [dict get $figure_names $deck]
        if {$deck eq "dr6_preset"} {
            # the preset zap passes BVDSS before the clamp fires on this card: those figures
            set names {vor0_v trig0_v vdd1_0_v vdd2_0_v vor_0p5_v vor_1_v vor_1p5_v vor_2_v tbv_ns vor_bv_v trig_bv_v vgs12_bv_v}
        }
        set run [deck_run $folder $deck $name [dict merge $blanks $extra] $names]
        foreach figure $names {
            lappend lines "$name.$figure = [dict get $run $figure]"
        }
    }
    return $lines
}

# one transistor bench through signoff: its figures, or raise signoff's message
proc xtor_figures {bench corner out names} {
    if {[catch {exec -ignorestderr signoff sim signoff/norquad.toml $bench --corner $corner --out $out 2>@1} output]} {
        error "signoff sim failed: [string trim [lindex [split [string trim $output] \n] 0]]"
    }
    set log [file join $out spec $bench $corner run.log]
    if {![file exists $log]} {
        error "signoff sim left no log $log"
    }
    return [figures [read_file $log] $names]
}

proc percent {model xtor} {
    if {$xtor == 0} {
        error "error %: the transistors' figure is 0"
    }
    return [expr {100.0 * ($model - $xtor) / $xtor}]
}

# ---- One grid point: every deck, then each row the model can judge

# rows the model judges, each with the figure that judges it
set judged {
    hotplug_1us     {hotplug, 1 us ramp, highest peak of one domain or both together (mA)}
    ontime          {ontime, TRIG above the model's trip under 1 A held (ns)}
    cross_clamp_1a  {stress_gates 1 A, VDD1-VSS2 (V)}
    same_clamp_1a   {stress_gates 1 A, VDD1-VSS1 (V)}
    cross_clamp_2a  {stress_gates 2 A, VDD1-VSS2 (V)}
    fires_cross     {stress_gates 1 A, VDD1-VSS2 lowest Vgs (V)}
    fires_all_four  {stress_gates 1 A, lowest Vgs of the four directions (V)}
    ramp_peak       {hotplug, 10 us ramp, highest one-domain peak (mA)}
    ramp_settle     {hotplug, 10 us ramp, highest one-domain settle (uA)}
    ramp_gates_off  {hotplug, 10 us ramp, highest one-domain gate (V)}
    letgo_refires   {letgo refires}
    letgo_rail      {letgo rise_over_v (V)}
    latch_release   {latch tgates_ns (ns)}
    latch_gates_off {latch gate_end_v (V)}
}

proc point_rows {folder osdi card params corner supplies limits} {
    global figure_names hotplug_ramp hotplug_max_ma ontime_min_ns
    set blanks [blanks_for $osdi $card $params]
    lassign $supplies vdd vdd2
    set cross1 [lindex [dict get $limits cross_clamp_1a] 1]
    set same1 [lindex [dict get $limits same_clamp_1a] 1]
    set cross2 [lindex [dict get $limits cross_clamp_2a] 1]

    set hot [deck_run $folder hotplug hotplug_1us [dict merge $blanks [dict create @TRAMP@ $hotplug_ramp]] [dict get $figure_names hotplug]]
    set ramp [deck_run $folder hotplug hotplug_10us [dict merge $blanks {@TRAMP@ 10e-6}] [dict get $figure_names hotplug]]
    set on [deck_run $folder ontime ontime $blanks [dict get $figure_names ontime]]
    set s1 [deck_run $folder stress_gates stress_1a [dict merge $blanks [dict create @ISTRESS@ 1.0 @VSAME@ $same1 @VCROSS@ $cross1]] [dict get $figure_names stress_gates]]
    set s2 [deck_run $folder stress_gates stress_2a [dict merge $blanks [dict create @ISTRESS@ 2.0 @VSAME@ $cross2 @VCROSS@ $cross2]] [dict get $figure_names stress_gates]]
    set lg [deck_run $folder letgo letgo $blanks [dict get $figure_names letgo]]
    set la [deck_run $folder latch latch [dict merge $blanks [dict create @VDD@ $vdd @VDD2@ $vdd2]] [dict get $figure_names latch]]

    set values [dict create \
        hotplug_1us [highest_of $hot {vdd1_peak_ma vdd2_peak_ma both_peak_ma}] \
        ontime [dict get $on ontime_ns] \
        cross_clamp_1a [dict get $s1 vclamp_p12_v] \
        same_clamp_1a [dict get $s1 vclamp_p11_v] \
        cross_clamp_2a [dict get $s2 vclamp_p12_v] \
        fires_cross [dict get $s1 vgs_min_p12_v] \
        fires_all_four [lowest_of $s1 {vgs_min_p11_v vgs_min_p12_v vgs_min_p22_v vgs_min_p21_v}] \
        ramp_peak [highest_of $ramp {vdd1_peak_ma vdd2_peak_ma}] \
        ramp_settle [highest_of $ramp {vdd1_settle_ua vdd2_settle_ua}] \
        ramp_gates_off [highest_of $ramp {vdd1_gate_v vdd2_gate_v}] \
        letgo_refires [dict get $lg refires] \
        letgo_rail [dict get $lg rise_over_v] \
        latch_release [dict get $la tgates_ns] \
        latch_gates_off [dict get $la gate_end_v]]
    set rows {}
    dict for {row value} $values {
        set limit [dict get $limits $row]
        set corners [lindex $limit 2]
        if {$corners ne "" && $corner ni $corners} {
            continue
        }
        dict set rows $row [list $value [meets $value [lrange $limit 0 1]]]
    }
    # recorded beside the rows: both domains together, also inside hotplug_1us
    set extra [dict create both_1us_ma [dict get $hot both_peak_ma] ontime_held [dict get $on ontime_held]]
    return [list $rows $extra]
}

# ---- The study

proc main {argv} {
    global root latch_floor trigger_scales timer_rcs timer_cap timer_threshold release_threshold \
        reset_ratio shutoff_ohms hotplug_ramp hotplug_max_ma ontime_min_ns judged figure_names
    set root [pwd]
    if {[lindex $argv 0] eq "reference"} {
        # tclsh model/shutoff.tcl reference OSDI CARD: the option-off record for tests/cases
        lassign $argv -> osdi card
        set folder [file join build shutoff reference]
        file mkdir $folder
        puts [join [option_figures [file normalize $osdi] [file normalize $card] $folder] \n]
        return 0
    }
    set osdi [file join $root build model norquad.osdi]
    if {![file exists $osdi]} {
        error "$osdi is missing (make model)"
    }
    set lock [read_file [file join $root signoff norquad.limits.toml]]
    set texts [list $lock [read_file [file join $root signoff norquad.toml]]]
    set corners [corner_names $lock]
    set limits {}
    foreach row [dict keys $judged] {
        if {$row eq "hotplug_1us"} {
            dict set limits $row [list max $hotplug_max_ma {}]
        } elseif {$row eq "ontime"} {
            dict set limits $row [list min $ontime_min_ns {}]
        } else {
            dict set limits $row [row_limit $texts $row]
        }
    }
    set failures 0
    set record {}
    set windows {}
    set summary {}

    lappend record "# make shutoff: a timed shut-off on the model, at every corner"
    lappend record "# model: model/norquad.va (build/model/norquad.osdi), each corner's card from the model bench (make build/fit/CORNER/norquad_fit.spice), plain ngspice on model/decks/*.sp"
    lappend record "# transistors: every leaf extracted, signoff sim signoff/norquad.toml det_ontime --corner CORNER"
    lappend record "# hold made a latch: R1, R2 and the holds put TRIG's floor at $latch_floor VOR, then scale together by $trigger_scales"
    lappend record "# timer: rtimer x ctimer = $timer_rcs s, ctimer [expr {1e12 * $timer_cap}] pF, on at $timer_threshold V, off below $release_threshold V once the gates are down, rreset = rtimer / $reset_ratio, roff = [fmt $shutoff_ohms] ohm"
    lappend record "# judged: the hot plug (1 us ramp to 3.6 V behind 2 ohm, one domain and both together, at most $hotplug_max_ma mA), the on-time (at least $ontime_min_ns ns), and the rows the model can judge, at their limits in signoff/"
    lappend record "# rows and the figures that judge them:"
    dict for {row figure} $judged {
        lappend record "#   $row: $figure"
    }
    lappend record "# not judged: cdm_peak and cdm_peak_drawn (the model's gates follow TRIG at once, with no driver delay), receiver_vgs (no receiver), the leakage rows (the model leaves out the BigFETs' off current), model_agreement (transistors)"

    # ---- on-time, model beside transistors
    lappend record "" "## On-time: det_ontime on the model (model/decks/det_ontime.sp, option off, fitted card) beside signoff sim det_ontime; ontime.sp reads TRIG against the model's own trip"
    lappend record [format "%-9s%-14s%-14s%-10s%-14s%-14s%s" corner model_ns xtor_ns err_pct g1off_model g1off_xtor ontime_own_trip_ns]
    set cards {}
    foreach corner $corners {
        set folder [file join build shutoff $corner]
        file delete -force $folder
        file mkdir $folder
        set card [file join build fit $corner norquad_fit.spice]
        if {[catch {exec -ignorestderr make $card 2>@1} output]} {
            lappend record "[format %-9s $corner]failed: fit failed: [fit_reason $output]"
            incr failures
            continue
        }
        if {[catch {card_read [read_file $card]} params]} {
            lappend record "[format %-9s $corner]failed: card unreadable: $params"
            incr failures
            continue
        }
        dict set cards $corner $params
        set blanks [blanks_for $osdi [file join $root $card] $params]
        if {[catch {
            set model [deck_run $folder det_ontime det_ontime $blanks [dict get $figure_names det_ontime]]
            set own [deck_run $folder ontime ontime_fitted $blanks [dict get $figure_names ontime]]
            set xtor [xtor_figures det_ontime $corner [file join $folder xtor] {ontime_ns g1off_ns}]
            set err [percent [dict get $model ontime_ns] [dict get $xtor ontime_ns]]
            lappend record [format "%-9s%-14s%-14s%-10s%-14s%-14s%s" $corner [fmt [dict get $model ontime_ns]] \
                [fmt [dict get $xtor ontime_ns]] [format %+.1f $err] [fmt [dict get $model g1off_ns]] \
                [fmt [dict get $xtor g1off_ns]] [fmt [dict get $own ontime_ns]]]
        } message]} {
            lappend record "[format %-9s $corner]failed: $message"
            incr failures
        }
    }

    # ---- the grid at every corner
    foreach corner $corners {
        if {![dict exists $cards $corner]} {
            lappend record "" "## $corner: no card, no grid"
            continue
        }
        set fitted [dict get $cards $corner]
        set supplies [corner_supplies $lock $corner]
        lappend record "" "## $corner: grid, card build/fit/$corner/norquad_fit.spice (k = [fmt [dict get $fitted k]], vtn = [fmt [dict get $fitted vtn]] V), supplies $supplies V in the latch run"
        set header [format "%-7s%-9s%-8s" scale tau_ns rc_us]
        foreach row [dict keys $judged] {
            append header [format "%-16s" $row]
        }
        lappend record "[string trimright $header] both_1us_ma"
        set results {}
        foreach scale $trigger_scales {
            if {[catch {trigger_card $fitted $latch_floor $scale} scaled]} {
                lappend record "[format %-7s $scale]failed: $scaled"
                incr failures
                continue
            }
            set tau [ramp_tau $scaled]
            foreach rc $timer_rcs {
                set folder [file join build shutoff $corner grid_${scale}_$rc]
                file delete -force $folder
                file mkdir $folder
                set params [timer_card $scaled $rc]
                set card [file join $root $folder norquad_fit.spice]
                write_file $card [card_text $params "build/fit/$corner/norquad_fit.spice, hold a latch at $latch_floor VOR scaled by $scale, timer rc $rc s"]
                set point [list $scale $rc]
                set line [format "%-7s%-9s%-8s" $scale [fmt [expr {1e9 * $tau}]] [fmt [expr {1e6 * $rc}]]]
                if {[catch {point_rows $folder $osdi $card $params $corner $supplies $limits} result]} {
                    dict set results $point {}
                    lappend record "${line}failed: $result"
                    incr failures
                    continue
                }
                lassign $result rows extra
                dict set results $point $rows
                foreach row [dict keys $judged] {
                    if {[dict exists $rows $row]} {
                        lassign [dict get $rows $row] value ok
                        append line [format "%-16s" "[fmt $value][expr {$ok ? "" : " x"}]"]
                    } else {
                        append line [format "%-16s" -]
                    }
                }
                lappend record "[string trimright $line] [fmt [dict get $extra both_1us_ma]]"
            }
        }
        set points [passing $results]
        dict set windows $corner $points
        if {[llength $points] > 0} {
            lappend summary "$corner: every judged row met at [llength $points] of [dict size $results] points: [join [lmap p $points {format {scale %s rc %s us} [lindex $p 0] [fmt [expr {1e6 * [lindex $p 1]}]]}] {; }]"
        } else {
            set closing [closing_rows $results]
            lappend summary "$corner: no point meets every judged row; failing at every point: [expr {[llength $closing] ? [join $closing {, }] : {none alone (each point fails a different row)}}]"
        }
    }

    lappend record "" "## Window (in the grids, x marks a row missed and tau_ns is TRIG's time constant on a ramp)"
    lappend record {*}$summary
    set all [common [lmap corner $corners {expr {[dict exists $windows $corner] ? [dict get $windows $corner] : {}}}]]
    if {[llength $all] > 0} {
        lassign [edges $all] slo shi rlo rhi
        lappend record "every corner: [llength $all] points, scale $slo to $shi, rc [fmt [expr {1e6 * $rlo}]] to [fmt [expr {1e6 * $rhi}]] us"
    } else {
        lappend record "every corner: no point"
    }
    lappend record "failed runs: $failures"
    file mkdir [file join $root runs]
    write_file [file join $root runs shutoff.txt] "[join $record \n]\n"
    puts [join $record \n]
    return [expr {$failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [main $argv]
}
