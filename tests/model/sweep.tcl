# Known-answer tests of the sweep's arithmetic and parsing (model/sweep.tcl)
# Run from the project root: tclsh tests/model/sweep.tcl

source [file join [file dirname [info script]] .. .. model sweep.tcl]

source [file join [file dirname [info script]] check.tcl]

# error against the transistors
close_to "error, model high" [error_pct 2.2 2.0] 10.0
close_to "error, model low" [error_pct 1.8 2.0] -10.0
close_to "error, equal" [error_pct 2.169 2.169] 0.0
refuses "error, zero reference" {error_pct 1.0 0} "*not positive*"
refuses "error, garbled" {error_pct 2.x 2.0} "*not a number*"
refuses "error, missing" {error_pct "" 2.0} "*not a number*"

# worst error, by size
set entries {{"p11 at 1 A" 1.5} {"p12 at 2 A" -3.0} {"pgg at 1 A" 2.0}}
same "worst" [worst $entries] {{p12 at 2 A} -3.0}
same "worst, reversed" [worst [lreverse $entries]] {{p12 at 2 A} -3.0}
same "worst, first of equals" [worst {{a 2.0} {b -2.0}}] {a 2.0}
same "worst, first of equals reversed" [worst {{b -2.0} {a 2.0}}] {b -2.0}
refuses "worst, empty" {worst {}} "*nothing*"
refuses "worst, garbled" {worst {{a 1.0} {b 2.q}}} "*b has no number*"

# highest clamp voltage
set entries {{"p11 at 0p25a" 1.39} {"p12 at 2a" 3.41} {"pgg at 1a" 2.2}}
same "highest" [highest $entries] {{p12 at 2a} 3.41}
same "highest, reversed" [highest [lreverse $entries]] {{p12 at 2a} 3.41}
same "highest, negative" [highest {{a -1.0} {b -0.5}}] {b -0.5}
refuses "highest, empty" {highest {}} "*nothing*"
refuses "highest, missing" {highest {{a 1.0} {b}}} "*b has no number*"

# gate states against 0.2 V off and 1.0 V fired
same "gates, off" [gate_state 0.027 0.2 1.0] off
same "gates, off at the limit" [gate_state 0.2 0.2 1.0] off
same "gates, partly on" [gate_state 0.47 0.2 1.0] "partly on"
same "gates, fired at the limit" [gate_state 1.0 0.2 1.0] fired
same "gates, fired" [gate_state 1.72 0.2 1.0] fired
refuses "gates, garbled" {gate_state 0.x 0.2 1.0} "*not a number*"
refuses "gates, limits swapped" {gate_state 0.5 1.0 0.2} "*must lie below*"

# gate states that differ between transistors and model
same "disagreements" [disagreements {{off off} {off "partly on"} {fired fired} {fired off}}] 2
same "disagreements, none" [disagreements {}] 0
refuses "disagreements, no pair" {disagreements {{off off} {fired}}} "*no pair*"

# tags of the runs and figures, as benches/paths.sp and benches/ramp_time.sp name them
same "stress tag 0.25" [stress_tag 0.25] 0p25a
same "stress tag 0.5" [stress_tag 0.5] 0p5a
same "stress tag 1.0" [stress_tag 1.0] 1a
same "stress tag 1.75" [stress_tag 1.75] 1p75a
same "stress tag 2" [stress_tag 2] 2a
refuses "stress tag, zero" {stress_tag 0} "*not a current*"
refuses "stress tag, garbled" {stress_tag 1.x} "*not a current*"
same "ramp tag 100 ns" [ramp_tag 100e-9] 100ns
same "ramp tag 300 ns" [ramp_tag 300e-9] 300ns
same "ramp tag 1 us" [ramp_tag 1e-6] 1us
same "ramp tag 3 us" [ramp_tag 3e-6] 3us
same "ramp tag 30 us" [ramp_tag 30e-6] 30us
same "ramp tag 100 us" [ramp_tag 100e-6] 100us
refuses "ramp tag, no whole number" {ramp_tag 1.5e-6} "*no whole number*"
refuses "ramp tag, under 1 ns" {ramp_tag 1e-10} "*under 1 ns*"
refuses "ramp tag, missing" {ramp_tag ""} "*not a time*"

# ramp figures: the names the sweep asks for
same "ramp names, model" [ramp_names {vdd1 both}] \
    {vdd1_peak_ma vdd1_settle_ua vdd1_gate_v both_peak_ma both_settle_ua both_gate_v}
same "ramp names, transistors" [ramp_names {vdd2 both} {1us 3us}] \
    [concat {vdd2_1us_peak_ma vdd2_1us_settle_ua vdd2_1us_gate_v both_1us_peak_ma both_1us_settle_ua both_1us_gate_v} \
        {vdd2_3us_peak_ma vdd2_3us_settle_ua vdd2_3us_gate_v both_3us_peak_ma both_3us_settle_ua both_3us_gate_v}]
same "ramp names, none" [ramp_names {} {1us}] {}
same "sweep domains" $domains {vdd1 vdd2 both}
same "sweep transistor ramps" [lmap seconds $xtor_ramps {ramp_tag $seconds}] {100ns 1us 3us 10us 100us}
same "sweep hot-plug ramps" [lmap seconds $hotplug_ramps {ramp_tag $seconds}] {1us 3us}

# the decks print what the sweep asks for
set handle [open benches/ramp_time.sp]
set deck [read $handle]
close $handle
regexp {set tags = \(([^)]*)\)} $deck -> tags
same "ramp_time tags" [string map {\" ""} [string trim $tags]] [lmap seconds $xtor_ramps {ramp_tag $seconds}]
foreach domain $domains {
    same "ramp_time prints $domain" [regexp -line "^\\s*print ${domain}_\\{\\\$tag\\}_peak_ma ${domain}_\\{\\\$tag\\}_settle_ua ${domain}_\\{\\\$tag\\}_gate_v\$" $deck] 1
}
set handle [open model/decks/sweep_ramp.sp]
set deck [read $handle]
close $handle
foreach domain $domains {
    same "sweep_ramp prints $domain" [regexp -line "^print ${domain}_peak_ma ${domain}_settle_ua ${domain}_gate_v\$" $deck] 1
}

# figures of one ramp point from the transistors' log (benches/ramp_time.sp at tt)
set log "both_100ns_gate_v = 1.6307250000e+00
vdd1_1us_peak_ma = 9.1641060000e+02
vdd1_1us_settle_ua = 2.9460780000e-03
vdd1_1us_gate_v = 1.9707990000e+00
vdd2_1us_peak_ma = 9.1638010000e+02
vdd2_1us_settle_ua = 2.9831220000e-03
vdd2_1us_gate_v = 1.8673640000e+00
both_1us_peak_ma = 1.4268320000e+03
both_1us_settle_ua = 4.2273820000e-02
both_1us_gate_v = 1.6307260000e+00
"
set got [figures $log [ramp_names $domains 1us]]
same "ramp figures, count" [dict size $got] 9
close_to "ramp figures, both peak" [dict get $got both_1us_peak_ma] 1426.832
close_to "ramp figures, vdd2 settle" [dict get $got vdd2_1us_settle_ua] 2.983122e-3
close_to "ramp figures, both gate" [dict get $got both_1us_gate_v] 1.630726
refuses "ramp figures, missing" {figures [string map {"both_1us_gate_v" "both_gate_v"} $log] [ramp_names $domains 1us]} \
    "*no figure both_1us_gate_v*"
refuses "ramp figures, point missing" {figures $log [ramp_names $domains 3us]} "*no figure vdd1_3us_peak_ma*"
refuses "ramp figures, garbled" {figures [string map {"1.4268320000e+03" "1.42683e+0x3"} $log] [ramp_names $domains 1us]} \
    "*both_1us_peak_ma is not a number*"
refuses "ramp figures, nan" {figures [string map {"2.9831220000e-03" "nan"} $log] [ramp_names $domains 1us]} \
    "*vdd2_1us_settle_ua is not a number*"

# limits: corners and rows
set limits {
kind = "models"

[[corner]]
name = "tt"
vdd = 3.3
params = {vdd2 = 3.3}

[[corner]]
name = "ss_cold"            # slow and cold
vdd = 3.0

[[spec]]
name = "fires_cross"
figure = "tlp_cross.vgs_min_v"
min = 1.0
about = "smallest gate-source voltage; max = 7 would be wrong here"

[[spec]]
name = "ramp_gates_off"
max = 0.2   # volts
at = {vdd = 3.6, vdd2 = 3.6}

[[spec]]
name = "garbled"
max = 0.2x
}
same "corners" [corner_names $limits] {tt ss_cold}
close_to "row max" [row_limit $limits ramp_gates_off max] 0.2
close_to "row min" [row_limit $limits fires_cross min] 1.0
refuses "row, missing" {row_limit $limits ramp_peak max} "*no row ramp_peak*"
refuses "row, no such key" {row_limit $limits fires_cross max} "*has no max*"
refuses "row, garbled" {row_limit $limits garbled max} "*not a number*"
refuses "corners, none" {corner_names "kind = \"models\"\n"} "*no \\\[\\\[corner\\\]\\\]*"

# the lock itself: the four corners and the two limits the sweep reads
set handle [open signoff/norquad.limits.toml]
set lock [read $handle]
close $handle
same "lock corners" [corner_names $lock] {tt ss_cold ss_hot ff_hot}
close_to "lock gates off" [row_limit $lock ramp_gates_off max] 0.2
close_to "lock fired" [row_limit $lock fires_cross min] 1.0

# fitted card
set card "* fitted at tt by model/model.tcl\n.model norquad_fit norquad ron_11=1.39625 k=0.489977\n+ vs=0.00199433 c=5.07612e-12\n"
set got [card_read $card]
close_to "card k" [dict get $got k] 0.489977
close_to "card vs, continued" [dict get $got vs] 0.00199433
close_to "card c" [dict get $got c] 5.07612e-12
same "card size" [dict size $got] 4

# deck blanks
same "blanks" [fill_blanks ".param tramp=@TRAMP@\n.include @MODEL@\n" {@TRAMP@ 1e-6 @MODEL@ fit.spice}] \
    ".param tramp=1e-6\n.include fit.spice\n"
refuses "blanks, one left" {fill_blanks "k=@K@ vs=@VS@" {@K@ 0.49}} "*@VS@ left unfilled*"

# ngspice output

# fit failures, as make reports them

report "model sweep"
