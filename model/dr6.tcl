# DR-6 record: the model beside the transistors at ff_hot, on a 10 us ramp and a preset-VOR zap

source [file join [file dirname [info script]] fit.tcl]

# supplies of one corner in the limits file: {vdd vdd2}
proc corner_supplies {text name} {
    set blocks [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end]
    foreach block $blocks {
        set block [lindex [split [string map {"\[\[" \x02} $block] \x02] 0]
        if {![regexp -line "^\\s*name\\s*=\\s*\"$name\"" $block]} {
            continue
        }
        if {![regexp -line {^\s*vdd\s*=\s*(\S+)} $block -> vdd]} {
            error "corner $name has no vdd"
        }
        if {![regexp {vdd2\s*=\s*([^\s,\}]+)} $block -> vdd2]} {
            error "corner $name has no vdd2"
        }
        foreach value [list $vdd $vdd2] {
            if {![string is double -strict $value]} {
                error "corner $name: supply $value is not a number"
            }
        }
        return [list $vdd $vdd2]
    }
    error "no corner $name"
}

# parameters of a model card ".model NAME TYPE a=1 b=2": each name asked for, as a number
proc card_params {text names} {
    set found {}
    foreach {-> name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $text] {
        dict set found [string tolower $name] $value
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no parameter $name in the model card"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            error "parameter $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# a parameter's default in the Verilog-A source: "parameter real vw = 0.025 from (0:inf);"
proc va_default {text name} {
    if {![regexp -line "^\\s*parameter\\s+real\\s+$name\\s*=\\s*(\[^\\s;\]+)" $text -> value]} {
        error "no parameter $name in the Verilog-A source"
    }
    if {![string is double -strict $value]} {
        error "parameter $name: default $value is not a number"
    }
    return $value
}

# the driver law that the decks' gate lines mirror, as model/norquad.va writes it
set driver_law {
    {on1 = `STEP((V(trig, vss1) - `SMAX(k * V(vor, vss1), vtn, vw)) / vs);}
    {on2 = `STEP((V(trig, vss2) - `SMAX(k * V(vor, vss2), vtn, vw)) / vs);}
    {vg1 = V(vss1) + `SOFTPLUS(V(vor, vss1), vw) * on1;}
    {vg2 = V(vss2) + `SOFTPLUS(V(vor, vss2), vw) * on2;}
}

# the parameters of that law: each from the card, else its default in the Verilog-A source;
# an error when the source no longer has that law
proc law_params {card va law names} {
    set flat [regsub -all {\s+} $va " "]
    foreach line $law {
        if {[string first [regsub -all {\s+} $line " "] $flat] < 0} {
            error "model/norquad.va has changed its driver law; the DR-6 decks mirror \"$line\""
        }
    }
    set result {}
    foreach name $names {
        if {[catch {card_params $card $name} value]} {
            if {![string match "no parameter*" $value]} {
                error $value
            }
            dict set result $name [va_default $va $name]
        } else {
            dict set result $name [dict get $value $name]
        }
    }
    return $result
}

# model against transistors: {percent over}, percent signed and "-" when the transistors read 0
proc difference {xtor model {limit 10.0}} {
    if {$xtor == 0} {
        if {$model == 0} {
            return [list 0.0 0]
        }
        return [list - 1]
    }
    # a hair of slack, so that exactly 10 % in floating point is not over
    set percent [expr {100.0 * ($model - $xtor) / abs($xtor)}]
    return [list $percent [expr {abs($percent) > $limit * (1.0 + 1e-9)}]]
}

# the preset zap's outcome from its printed figures: {bvdss figures} when the rail passed
# BVDSS before the clamp fired, {fired figures} when it fired
proc preset_outcome {text bvdss fired} {
    if {[regexp -line {^\s*tbv_ns\s*=} $text]} {
        return [list bvdss [figures $text $bvdss]]
    }
    if {[regexp -line {^\s*vclamp_v\s*=} $text]} {
        return [list fired [figures $text $fired]]
    }
    error "neither the BVDSS figures nor the clamp figures were printed"
}

# one signoff sim: {status output log}; status 0 when signoff exited cleanly
proc signoff_sim {bench corner out} {
    set status [catch {exec -ignorestderr signoff sim signoff/norquad.toml $bench \
        --corner $corner -j 2 --out $out 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    set log [file join $out spec $bench $corner run.log]
    set text [expr {[file exists $log] ? [read_file $log] : ""}]
    return [list $status $output $text]
}

# one model deck: fill its blanks, run ngspice in the work folder, return its output
proc model_run {root dir name blanks} {
    set text [string map $blanks [read_file [file join $root model decks $name.sp]]]
    if {[regexp {@[A-Z0-9]+@} $text blank]} {
        error "deck $name: $blank left unfilled"
    }
    set deck [file join $dir $name.sp]
    write_file $deck $text
    set status [catch {exec -ignorestderr ngspice -b $deck 2>@1} output]
    write_file [file join $dir $name.log] $output
    if {$status} {
        error "deck $name: ngspice failed, see [file join $dir $name.log]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|failed!|non-existent node} $line]} {
            error "deck $name: [string trim $line]"
        }
    }
    return $output
}

# the view signoff reports: its "Schematic of ..." line names the cells not extracted
proc xtor_view {output} {
    if {[regexp {Schematic of ([^;]+);} $output -> cells]} {
        return "transistors, every drawn cell extracted (capacitance), $cells as schematics"
    }
    return "transistors, every cell extracted (capacitance)"
}

# a paragraph wrapped to 100 columns, each line indented by five spaces
proc wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 95} {
            lappend lines "     $line"
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines "     $line"
    return [join $lines \n]
}

proc number {value} {
    if {[string is double -strict $value]} {
        return [format %.4g $value]
    }
    return [expr {$value eq "" ? "-" : $value}]
}

# table rows {label key xtor model}: {lines over keys}, the table's lines, a note for each
# figure over the limit, and those figures' keys; a side that did not run is ""
proc table {rows causes} {
    set lines [list [format "   %-34s %12s %12s %9s" figure transistors model "diff %"]]
    set over {}
    set keys {}
    foreach row $rows {
        lassign $row label key xtor model
        if {$xtor eq "" || $model eq ""} {
            lappend lines [format "   %-34s %12s %12s %9s" $label [number $xtor] [number $model] -]
            continue
        }
        lassign [difference $xtor $model] percent flag
        set shown [expr {$percent eq "-" ? "-" : [format %+.1f $percent]}]
        lappend lines [format "   %-34s %12s %12s %9s%s" $label [number $xtor] [number $model] \
            $shown [expr {$flag ? "  over 10 %" : ""}]]
        if {$flag} {
            set cause [expr {[dict exists $causes $key] ? [dict get $causes $key] : "Cause not found."}]
            lappend over "   $label, over 10 %:\n[wrap $cause]"
            lappend keys $key
        }
    }
    return [list $lines $over $keys]
}

# Causes found for the differences that this record has shown
set causes {
    peak_ua {Below the steering threshold (vtp) the model's cross pair conducts only through its knee (vw), so VOR stays near 0 V until the supply passes vtp and then catches up, charging VOR's capacitance and C at once. On the transistors the steering pair conducts in subthreshold and keeps VOR within about 50 mV of the supply from the start of the ramp.}
    standby_na {The model carries no BigFET off current. Its standby current is the steering law's tail into the held supply, where the transistors' is the BigFETs' off current at 105 C.}
    settle_na {The model's VOR is still creeping up through the same steering tail at 21 us. Both are far below the ramp_settle limit.}
    gate_v {Both are off. The model's gates stay at exactly 0 V, its trip (never below vtn) being well above TRIG on this ramp and its step saturating. The transistors' gates show a 20 mV blip while VOR is near 0.2 V and the drivers are barely powered.}
    trig_end_v {On the transistors both drivers' inputs (inverter 1's PMOS gates) couple TRIG to VOR, 6.4 pF in all from VOR to TRIG at ff_hot against the detector's own 4.6 pF. The model puts that capacitance on the grounds (ctrig) and scales R1 and R2 up to keep the decay, so TRIG on a ramp (R C dV/dt) comes out low.}
    trig_late_v {Both are at their grounds, within nanovolts.}
    vgs12_bv_v {Neither gate is on. The model's gate is exactly 0 V when off (its step saturates), where the transistors' gate net moves by about 10 mV while the drains slew.}
}

proc main {argv} {
    global causes driver_law record lines
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh model/dr6.tcl RECORD"
        exit 2
    }
    set record [lindex $argv 0]
    set root [pwd]
    set corner ff_hot
    set dir [file join $root build dr6]
    file mkdir $dir
    set osdi [file join $root build model norquad.osdi]
    set card [file join $root build fit $corner norquad_fit.spice]
    set failures {}
    set lines [list "# make dr6: DR-6, the Verilog-A model beside the transistors at $corner, on a 10 us ramp and a preset-VOR zap"]
    lappend lines "# model: model/norquad.va ([file tail $osdi]) with the card that the model bench fitted at $corner (build/fit/$corner/norquad_fit.spice)"

    # inputs
    if {[catch {
        foreach path [list $osdi $card] {
            if {![file exists $path]} {
                error "$path is missing"
            }
        }
        lassign [corner_supplies [read_file [file join $root signoff norquad.limits.toml]] $corner] vdd vdd2
        set params [law_params [read_file $card] [read_file [file join $root model norquad.va]] \
            $driver_law {k vs vw vtn}]
        set gate {}
        dict for {name value} $params {
            dict set gate @[string toupper $name]@ $value
        }
    } message]} {
        lappend lines "## inputs: failed: $message"
        lappend failures "inputs: $message"
        write_file $record [join $lines \n]\n
        puts [join $lines \n]
        exit 1
    }

    # ---- Ramp
    lappend lines "" "## Ramp: 10 us from 0 V to the corner's supply ($vdd V) on one domain, the other held at 0 V, every supply behind 2 ohm"
    lappend lines "   Figures per domain. Peak current 1-21 us; settle is the highest current 21-150 us less the standby average 130-150 us;"
    lappend lines "   gate is the highest BigFET gate-source voltage 1-21 us (on the model, its driver law: VOR x STEP((TRIG - trip) / vs),"
    lappend lines "   the trip at k VOR but never below vtn); VOR and TRIG at the ramp's end (11 us) and 10 us later (21 us)."
    set names {}
    foreach domain {a b} {
        lappend names peak_${domain}_ua settle_${domain}_na standby_${domain}_na gate_${domain}_v \
            vor_${domain}_end_v trig_${domain}_end_v vor_${domain}_late_v trig_${domain}_late_v
    }
    lappend lines "### transistors: signoff sim signoff/norquad.toml rec_ramp --corner $corner"
    lassign [signoff_sim rec_ramp $corner [file join $dir ramp]] status output text
    set xtor {}
    if {$status} {
        lappend failures "ramp, transistors: signoff sim failed ([lindex [split [string trim $output] \n] 0])"
        lappend lines "   failed: [join [split [string trim $output] \n] {; }]"
    } elseif {[catch {figures $text $names} xtor]} {
        lappend failures "ramp, transistors: $xtor"
        lappend lines "   failed: $xtor"
        set xtor {}
    } else {
        lappend lines "   view: [xtor_view $output]"
    }
    lappend lines "### model: ngspice -b build/dr6/dr6_ramp.sp (model/decks/dr6_ramp.sp)"
    set model {}
    if {[catch {
        set model [figures [model_run $root $dir dr6_ramp [dict merge $gate \
            [dict create @MODEL@ $card @OSDI@ $osdi @VDD@ $vdd @VDD2@ $vdd2]]] $names]
    } message]} {
        lappend failures "ramp, model: $message"
        lappend lines "   failed: $message"
        set model {}
    } else {
        lappend lines "   view: model"
    }
    if {$xtor ne "" || $model ne ""} {
        set known $causes
        foreach domain {a b} label {"VDD1 ramp" "VDD2 ramp"} {
            lappend lines "### $label"
            set rows {}
            foreach {name key unit} {
                peak_${domain}_ua peak_ua "peak current, uA"
                settle_${domain}_na settle_na "settle excess, nA"
                standby_${domain}_na standby_na "standby, nA"
                gate_${domain}_v gate_v "highest gate-source, V"
                vor_${domain}_end_v vor_end_v "VOR at 11 us, V"
                trig_${domain}_end_v trig_end_v "TRIG at 11 us, V"
                vor_${domain}_late_v vor_late_v "VOR at 21 us, V"
                trig_${domain}_late_v trig_late_v "TRIG at 21 us, V"
            } {
                set name [subst $name]
                set pair {}
                foreach side [list $xtor $model] {
                    lappend pair [expr {$side eq "" ? "" : [dict get $side $name]}]
                }
                lappend rows [list $unit $key {*}$pair]
            }
            lassign [table $rows $known] table over keys
            lappend lines {*}$table {*}$over
            foreach key $keys {
                dict set known $key "As on the $label."
            }
        }
    }

    # ---- Preset-VOR zap
    lappend lines "" "## Preset-VOR zap: 1 A (55 V behind 50 ohm) from VDD1 to VSS2, VOR preset to $vdd V in the operating point and no supply connected"
    lappend lines "   The transistors hold VOR itself; the model holds VDD1 and its steering carries VOR up (see model/decks/dr6_preset.sp)."
    lappend lines "   Both runs stop at VDD1 = 6 V; when VDD1 passes BVDSS (5.3 V) first, the figures are read there."
    set bvdss {tbv_ns vor_bv_v trig_bv_v vgs12_bv_v vor0_v}
    set fired {vclamp_v vpeak_v vgs_min_v idut_a vor0_v}
    lappend lines "### transistors: signoff sim signoff/norquad.toml rec_preset --corner $corner"
    lassign [signoff_sim rec_preset $corner [file join $dir preset]] status output text
    set xtor {}
    if {[catch {preset_outcome $text $bvdss $fired} xtor]} {
        lappend failures "preset, transistors: $xtor"
        lappend lines "   failed: $xtor; signoff: [join [split [string trim $output] \n] {; }]"
        set xtor {}
    } elseif {$status && [lindex $xtor 0] ne "bvdss"} {
        lappend failures "preset, transistors: signoff sim failed ([lindex [split [string trim $output] \n] 0])"
        lappend lines "   failed: [join [split [string trim $output] \n] {; }]"
        set xtor {}
    } else {
        lappend lines "   view: [xtor_view $output]"
        if {$status} {
            lappend lines "   signoff counts the run void on the bench's own line: \"VDD1 passed 6 V before the clamp fired\"; its figures at BVDSS are below."
        }
    }
    lappend lines "### model: ngspice -b build/dr6/dr6_preset.sp (model/decks/dr6_preset.sp)"
    set model {}
    set start {}
    if {[catch {
        set output [model_run $root $dir dr6_preset [dict merge $gate \
            [dict create @MODEL@ $card @OSDI@ $osdi @ROOT@ $root @VOR@ $vdd]]]
        set start [figures $output {vor0_v trig0_v vdd1_0_v vdd2_0_v vor_0p5_v vor_1_v vor_1p5_v vor_2_v}]
        set model [preset_outcome $output [lrange $bvdss 0 end-1] [lrange $fired 0 end-1]]
    } message]} {
        lappend failures "preset, model: $message"
        lappend lines "   failed: $message"
        set model {}
    } else {
        lappend lines "   view: model"
    }
    foreach {side result} [list transistors $xtor model $start] {
        if {$result eq ""} {
            continue
        }
        set vor0 [expr {$side eq "model" ? [dict get $result vor0_v] : [dict get [lindex $result 1] vor0_v]}]
        if {abs($vor0 - $vdd) > 0.1} {
            lappend failures "preset, $side: VOR started at $vor0 V, not $vdd V"
            lappend lines "   failed: the preset did not hold on the $side (VOR at 0 s: $vor0 V)"
        }
    }
    if {$start ne ""} {
        lappend lines "   model at 0 s: VOR [number [dict get $start vor0_v]] V, TRIG [number [dict get $start trig0_v]] V, VDD1 [number [dict get $start vdd1_0_v]] V, VDD2 [number [dict get $start vdd2_0_v]] V"
        lappend lines "   model VOR over the first nanoseconds: [number [dict get $start vor0_v]] V at 0 ns, [number [dict get $start vor_0p5_v]] at 0.5, [number [dict get $start vor_1_v]] at 1, [number [dict get $start vor_1p5_v]] at 1.5, [number [dict get $start vor_2_v]] at 2 ns"
        lappend lines "   (benches/rec_preset.sp prints VOR on the transistors at 0 s and at BVDSS only)"
    }
    if {$xtor ne "" && $model ne ""} {
        lassign $xtor xkind xfig
        lassign $model mkind mfig
        if {$xkind ne $mkind} {
            set word [dict create bvdss "VDD1 passes BVDSS before the clamp fires" fired "the clamp fires"]
            lappend lines "   The outcomes differ: on the transistors [dict get $word $xkind], on the model [dict get $word $mkind]."
            lappend lines "   transistors: [join [lmap {n v} $xfig {string cat "$n = " [number $v]}] {, }]"
            lappend lines "   model: [join [lmap {n v} $mfig {string cat "$n = " [number $v]}] {, }]"
        } else {
            set labels [dict create tbv_ns "VDD1 passes 5.3 V, ns" vor_bv_v "VOR there, V" trig_bv_v "TRIG there, V" \
                vgs12_bv_v "M12 gate-source there, V" vclamp_v "clamp 20-100 ns, V" vpeak_v "peak 0-112.5 ns, V" \
                vgs_min_v "lowest gate-source 20-100 ns, V" idut_a "current carried, A"]
            set rows {}
            foreach {name value} $xfig {
                if {$name ne "vor0_v"} {
                    lappend rows [list [dict get $labels $name] $name $value [dict get $mfig $name]]
                }
            }
            lassign [table $rows $causes] table over
            lappend lines {*}$table {*}$over
        }
    }

    lappend lines ""
    if {[llength $failures]} {
        lappend lines "## failed: [join $failures {; }]"
    } else {
        lappend lines "## every run completed"
    }
    write_file $record [join $lines \n]\n
    puts [join $lines \n]
    exit [expr {[llength $failures] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set lines {}
    if {[catch {main $argv} message]} {
        # a fault in the driver itself still leaves a record
        lappend lines "" "## failed: the driver stopped: $message"
        if {[info exists record]} {
            write_file $record [join $lines \n]\n
        }
        puts stderr [join $lines \n]
        exit 1
    }
}
