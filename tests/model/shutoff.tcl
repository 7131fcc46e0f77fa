# Known-answer tests of the timed shut-off: the study's arithmetic and readers
# (model/shutoff.tcl), and the option in model/norquad.va run on the model decks
# Run from the project root: tclsh tests/model/shutoff.tcl

source [file join [file dirname [info script]] .. .. model shutoff.tcl]

source [file join [file dirname [info script]] check.tcl]
set tolerance 1e-9
set root [pwd]

# card, with a continuation line and spaces round "="
set text "* fitted at tt\n.model norquad_fit norquad r1=200e3 r2 = 200e3\n+ rfb=400e3 k=0.48 c=5e-12 ctrig=1e-12\n"
set card [card_read $text]
close_to "card r2" [dict get $card r2] 200e3
close_to "card k, continued" [dict get $card k] 0.48
same "card size" [dict size $card] 6
set again [card_read [card_text $card "test"]]
same "card written, names" [dict keys $again] [dict keys $card]
close_to "card written, rfb" [dict get $again rfb] 400e3
close_to "card written, c" [dict get $again c] 5e-12

# latch holds: R1 = R2 = 200 kohm, floor 0.6 VOR: 2 / rfb = 1.5 (2 / 200k), rfb = 133.3 kohm
close_to "latch holds" [latch_holds $card 0.6] [expr {200e3 / 1.5}]
# unequal resistors, either way round: 100 and 300 kohm are 1 / 75 kohm
set unequal [dict merge $card {r1 100e3 r2 300e3}]
close_to "latch holds, unequal" [latch_holds $unequal 0.5] 150e3
close_to "latch holds, unequal swapped" [latch_holds [dict merge $card {r1 300e3 r2 100e3}] 0.5] 150e3
# floor back from the holds
set rfb [latch_holds $card 0.7]
close_to "latch floor" [expr {(2.0 / $rfb) / (2.0 / $rfb + 2.0 / 200e3)}] 0.7
refuses "latch, no share" {latch_holds $card 1.2} "*no share*"

# trigger: the latch's holds, then R1, R2 and the holds halved
set scaled [trigger_card $card 0.6 0.5]
close_to "trigger r1" [dict get $scaled r1] 100e3
close_to "trigger r2" [dict get $scaled r2] 100e3
close_to "trigger rfb" [dict get $scaled rfb] [expr {0.5 * 200e3 / 1.5}]
close_to "trigger keeps c" [dict get $scaled c] 5e-12
refuses "trigger, floor under the trip" {trigger_card $card 0.45 1.0} "*not above the trip*"

# ramp tau: 6 pF against 1 / 200k + 1 / 200k + 2 / 400k = 15 uS, 400 ns; twice the
# resistance, twice the time
close_to "ramp tau" [ramp_tau $card] 400e-9
close_to "ramp tau, resistors doubled" [ramp_tau [dict merge $card {r1 400e3 r2 400e3 rfb 800e3}]] 800e-9
refuses "ramp tau, no ctrig" {ramp_tau [dict remove $card ctrig]} "*no ctrig*"

# timer card: rc 1 us on 2 pF is 500 kohm, the reset a twentieth
set timed [timer_card $card 1e-6]
same "timer on" [dict get $timed shutoff] 1
close_to "timer rtimer" [dict get $timed rtimer] 500e3
close_to "timer ctimer" [dict get $timed ctimer] 2e-12
close_to "timer rreset" [dict get $timed rreset] 25e3

# timer on-time: rc ln(1 / (1 - vtimer / vor))
close_to "timer on-time, half" [timer_ontime 1e-6 1.0 2.0] [expr {log(2.0) * 1e-6}]
close_to "timer on-time, a third" [timer_ontime 1e-6 1.0 3.0] [expr {log(1.5) * 1e-6}]
close_to "timer on-time, 2 us" [timer_ontime 2e-6 1.0 2.0] [expr {2.0 * log(2.0) * 1e-6}]
refuses "timer, never there" {timer_ontime 1e-6 1.0 0.9} "*never reaches*"

# limits
set toml {
kind = "models"

[[corner]]
name = "tt"
vdd = 3.3
params = {vdd2 = 3.3}

[[corner]]
name = "ff_hot"             # fast and hot
vdd = 3.6
params = {vdd2 = 3.5}

[[spec]]
name = "fires_all_four"
figure = "fire.vgs_min_v"
min = 1.0
corners = ["tt"]

[[spec]]
name = "latch_release"
max = 5000   # ns
unit = "ns"

[[spec]]
name = "garbled"
max = 0.2x

[[spec]]
name = "both"
min = 1
max = 2
}
same "limit min, corners" [row_limit [list $toml] fires_all_four] {min 1.0 tt}
same "limit max, comment" [row_limit [list $toml] latch_release] {max 5000 {}}
same "limit, second file" [row_limit [list "\[\[spec\]\]\nname = \"a\"\n" $toml] latch_release] {max 5000 {}}
refuses "limit, missing" {row_limit [list $toml] ramp_peak} "*no row ramp_peak*"
refuses "limit, garbled" {row_limit [list $toml] garbled} "*not a number*"
refuses "limit, two" {row_limit [list $toml] both} "*no single*"
same "corners" [corner_names $toml] {tt ff_hot}
same "supplies ff_hot" [corner_supplies $toml ff_hot] {3.6 3.5}
refuses "supplies, missing" {corner_supplies $toml ss_cold} "*no corner ss_cold*"

# verdicts
same "max met" [meets 4.9 {max 5.0}] 1
same "max missed" [meets 5.1 {max 5.0}] 0
same "max at the limit" [meets 5.0 {max 5.0}] 1
same "min met" [meets 1.2 {min 1.0}] 1
same "min missed" [meets 0.8 {min 1.0}] 0
refuses "verdict, garbled" {meets 4.x {max 5.0}} "*not a number*"
set run {vdd1_peak_ma 0.8 vdd2_peak_ma 906.0 a 1.0 b 0.5}
close_to "highest" [highest_of $run {vdd1_peak_ma vdd2_peak_ma}] 906.0
close_to "highest, swapped" [highest_of $run {vdd2_peak_ma vdd1_peak_ma}] 906.0
close_to "lowest" [lowest_of $run {a b}] 0.5
close_to "lowest, swapped" [lowest_of $run {b a}] 0.5

# window: points {scale rc} with their rows' verdicts; a point that did not run is empty
set results [dict create \
    {1.0 1e-6} {hotplug_1us {906 0} letgo_rail {0 1}} \
    {0.4 1e-6} {hotplug_1us {0.6 1} letgo_rail {3.4 0}} \
    {0.4 2e-6} {hotplug_1us {0.6 1} letgo_rail {0 1}} \
    {0.25 2e-6} {hotplug_1us {0.6 1} letgo_rail {0 1}} \
    {0.25 3e-6} {}]
same "passing" [passing $results] {{0.4 2e-6} {0.25 2e-6}}
same "edges" [edges [passing $results]] {0.25 0.4 2e-6 2e-6}
same "edges, reversed" [edges [lreverse [passing $results]]] {0.25 0.4 2e-6 2e-6}
same "edges, none" [edges {}] {}
same "common" [common {{{0.4 2e-6} {0.25 2e-6}} {{0.25 2e-6} {1.0 1e-6}}}] {{0.25 2e-6}}
same "common, reversed" [common {{{0.25 2e-6} {1.0 1e-6}} {{0.4 2e-6} {0.25 2e-6}}}] {{0.25 2e-6}}
same "common, none" [common {{{0.4 2e-6}} {}}] {}
same "closing, none alone" [closing_rows $results] {}
set closed [dict create {1.0 1e-6} {hotplug_1us {906 0} ontime {300 0}} {0.4 1e-6} {hotplug_1us {0.6 1} ontime {300 0}}]
same "closing" [closing_rows $closed] ontime

# model against transistors, and the reasons a run or a fit failed
close_to "percent, model low" [percent 1124.0 1165.0] [expr {-100.0 * 41.0 / 1165.0}]
close_to "percent, model high" [percent 1165.0 1124.0] [expr {100.0 * 41.0 / 1124.0}]
refuses "percent, zero" {percent 1.0 0} "*is 0*"

# figures against a reference, as printed
set reference [reference_figures "# made by a command\nontime.ontime_ns = 1.741170e+03\nletgo.refires = 0.000000e+00\n"]
same "reference size" [dict size $reference] 2
same "no differences" [differences $reference {ontime.ontime_ns 1.741170e+03 letgo.refires 0.000000e+00}] {}
same "a difference" [differences $reference {ontime.ontime_ns 1.741171e+03 letgo.refires 0.000000e+00}] \
    {{ontime.ontime_ns 1.741170e+03 1.741171e+03}}
refuses "a figure missing" {differences $reference {ontime.ontime_ns 1.741170e+03}} "*no figure letgo.refires*"
refuses "a figure garbled" {differences $reference {ontime.ontime_ns 1.7411x0e+03 letgo.refires 0.0}} "*not a number*"
refuses "a figure too many" {differences $reference {ontime.ontime_ns 1.741170e+03 letgo.refires 0.0 x.y 1.0}} "*not in the reference*"
refuses "reference garbled" {reference_figures "ontime.ontime_ns = 1.74x\n"} "*not a number*"
refuses "reference unreadable" {reference_figures "ontime.ontime_ns 1.74\n"} "*unreadable*"
refuses "reference empty" {reference_figures "# nothing\n"} "*no figures*"

# ---- The option on the model

set osdi [file join $root build model norquad.osdi]
set card_file [file join $root tests cases shutoff_card_tt.spice]
incr count
if {![file exists $osdi]} {
    puts "FAIL model: $osdi is missing (make model)"
    incr failures
    report "timed shut-off"
}
set folder [file join $root build shutoff test]
file delete -force $folder
file mkdir $folder
set fitted [card_read [read_file $card_file]]

# A fired model, its hold a latch, ends its hold when the timer reaches its threshold:
# rc ln(1 / (1 - vtimer / VOR)) after the fire, with VOR as the 1 A zap holds it. The
# shut-off device is made strong so that TRIG falls within a few ns.
foreach {rc vtimer} {2e-6 1.0 1e-6 1.5} {
    set params [timer_card [trigger_card $fitted 0.6 1.0] $rc]
    dict set params vtimer $vtimer
    dict set params roff 100
    set name ontime_[expr {int(1e9 * $rc)}]ns_$vtimer
    write_file [file join $folder $name.spice] [card_text $params $name]
    if {[catch {deck_run $folder ontime $name [blanks_for $osdi [file join $folder $name.spice] $params] \
            {ontime_ns ontime_held vor_v}} run]} {
        incr count
        puts "FAIL $name: $run"
        incr failures
        continue
    }
    set want [expr {1e9 * [timer_ontime $rc $vtimer [dict get $run vor_v]]}]
    close_to "on-time, rc $rc s, threshold $vtimer V" [dict get $run ontime_ns] $want 0.03
    same "on-time, rc $rc s, threshold $vtimer V, ended" [dict get $run ontime_held] 0.000000e+00
}

# the same latch without the timer holds to the run's end
set params [trigger_card $fitted 0.6 1.0]
write_file [file join $folder latch_alone.spice] [card_text $params latch_alone]
if {[catch {deck_run $folder ontime latch_alone [blanks_for $osdi [file join $folder latch_alone.spice] $params] \
        {ontime_ns ontime_held}} run]} {
    incr count
    puts "FAIL latch alone: $run"
    incr failures
} else {
    same "latch alone, held" [dict get $run ontime_held] 1.000000e+00
}

# The option off: every model deck on the typical card gives, figure by figure, exactly what
# the model gave before the option (tests/cases/shutoff_off_reference.txt).
incr count
if {[catch {
    set reference [reference_figures [read_file [file join $root tests cases shutoff_off_reference.txt]]]
    set run {}
    foreach line [option_figures $osdi $card_file $folder] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set run $name $value
    }
    set changed [differences $reference $run]
} message]} {
    puts "FAIL option off: $message"
    incr failures
} elseif {[llength $changed] > 0} {
    foreach change $changed {
        puts "FAIL option off: [lindex $change 0] was [lindex $change 1], now [lindex $change 2]"
    }
    incr failures
} else {
    same "option off, figures compared" [expr {[dict size $reference] > 100}] 1
}

report "timed shut-off"
