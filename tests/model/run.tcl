# Known-answer tests of the model's fits (model/fit.tcl)

source [file join [file dirname [info script]] .. .. model fit.tcl]

source [file join [file dirname [info script]] check.tcl]
set tolerance 1e-6

# path: V = 1.13 + 1.4 I
lassign [line_fit {0.75 2.18} {1.25 2.88}] ron v0
close_to "line ron" $ron 1.4
close_to "line v0" $v0 1.13
lassign [line_fit {1.25 2.88} {0.75 2.18}] ron v0
close_to "line ron, swapped" $ron 1.4
close_to "line v0, swapped" $v0 1.13
refuses "line, equal currents" {line_fit {1.0 2.5} {1.0 2.6}} "*equal*"
refuses "line, falling" {line_fit {0.75 2.88} {1.25 2.18}} "*falls*"

# decay: 1.3 V + 2 V exp(-t / 400 ns), sampled at 30, 130 and 230 ns
proc sample {t} { return [list $t [expr {1.3 + 2.0 * exp(-$t / 400e-9)}]] }
lassign [decay_floor [sample 30e-9] [sample 130e-9] [sample 230e-9]] floor tau
close_to "decay floor" $floor 1.3
close_to "decay tau" $tau 400e-9
lassign [decay_floor [sample 230e-9] [sample 30e-9] [sample 130e-9]] floor tau
close_to "decay floor, shuffled" $floor 1.3
close_to "decay tau, shuffled" $tau 400e-9
refuses "decay, rising" {decay_floor {30e-9 1.0} {130e-9 1.2} {230e-9 1.3}} "*do not fall*"
refuses "decay, straight line" {decay_floor {30e-9 3.0} {130e-9 2.0} {230e-9 1.0}} "*do not fall*"
refuses "decay, uneven times" {decay_floor [sample 30e-9] [sample 130e-9] [sample 250e-9]} "*equally spaced*"

# knee: 0.3 A of a 1 A saturation at 0.6 V x atanh(0.3)
close_to "knee" [knee 1.0 0.3 [expr {0.6 * atanh(0.3)}]] 0.6
close_to "knee, 2 A saturation" [knee 2.0 0.6 [expr {0.45 * atanh(0.3)}]] 0.45
refuses "knee, saturated" {knee 1.0 1.2 0.5} "*saturated*"
refuses "knee, no current" {knee 1.0 0 0.5} "*positive*"

# steering switch: I = 0.7 (Vg - 0.45) Vds
set lo [list 1.2 0.05 [expr {0.05 / (0.7 * 0.75)}]]
set hi [list 2.2 0.05 [expr {0.05 / (0.7 * 1.75)}]]
lassign [switch_fit $lo $hi] g vt
close_to "switch g" $g 0.7
close_to "switch vt" $vt 0.45
lassign [switch_fit $hi $lo] g vt
close_to "switch g, swapped" $g 0.7
close_to "switch vt, swapped" $vt 0.45
refuses "switch, weaker at the higher gate" {switch_fit [list 1.2 0.05 0.05] [list 2.2 0.05 0.10]} "*falls*"

# trip at 0.49 x 2.5 V, sharpness 2 mV
set x [expr {atanh(0.5) * 0.002}]
lassign [trip_fit 2.5 [expr {1.225 - $x}] 1.225 [expr {1.225 + $x}]] k vs
close_to "trip k" $k 0.49
close_to "trip vs" $vs 0.002
refuses "trip, falling output" {trip_fit 2.5 [expr {1.225 + $x}] 1.225 [expr {1.225 - $x}]} "*out of order*"

# trip floor: SMAX(0.49 x 1 V, 0.57 V) over a 25 mV width
set trip [expr {0.57 + 0.025 * log(1.0 + exp((0.49 - 0.57) / 0.025))}]
close_to "trip floor" [trip_floor 0.49 1.0 $trip 0.025] 0.57 1e-6
set trip [expr {0.80 + 0.025 * log(1.0 + exp((0.49 * 1.2 - 0.80) / 0.025))}]
close_to "trip floor, higher" [trip_floor 0.49 1.2 $trip 0.025] 0.80 1e-6
refuses "trip floor, none" {trip_floor 0.49 1.0 0.5 0.025} "*no floor*"

# detector: C 5 pF, TRIG's own 1 pF, R1 = R2 = 266 kohm, holds 400 kohm each, VOR 3.3 V;
# fired, TRIG decays towards 3.3 x (2 / 400k) / (2 / 266k + 2 / 400k) with tau 6 pF / that
set gsum [expr {2.0 / 266e3 + 2.0 / 400e3}]
set tau [expr {6e-12 / $gsum}]
set floor [expr {3.3 * (2.0 / 400e3) / $gsum}]
set step [expr {$floor + (3.3 * 5.0 / 6.0 - $floor) * exp(-2.5e-9 / $tau)}]
lassign [detector_fit 266e3 266e3 400e3 $step 3.3 2.5e-9 $floor $tau] c ctrig
close_to "detector c" $c 5e-12
close_to "detector ctrig" $ctrig 1e-12
# unequal resistors, no holds, in both orders: 100 and 300 kohm are 75 kohm either way
set tau [expr {6e-12 * 75e3}]
set step [expr {3.3 * 5.0 / 6.0 * exp(-2.5e-9 / $tau)}]
lassign [detector_fit 100e3 300e3 1e30 $step 3.3 2.5e-9 0 $tau] c ctrig
close_to "detector c, unequal" $c 5e-12
close_to "detector ctrig, unequal" $ctrig 1e-12
lassign [detector_fit 300e3 100e3 1e30 $step 3.3 2.5e-9 0 $tau] c ctrig
close_to "detector c, unequal swapped" $c 5e-12
# a decay twice as slow: twice the capacitance
lassign [detector_fit 100e3 300e3 1e30 $step 3.3 2.5e-9 0 [expr {2.0 * $tau}]] c ctrig
close_to "detector c, slower decay" [expr {$c + $ctrig}] 12e-12 1e-2
refuses "detector, step above VOR" {detector_fit 266e3 266e3 400e3 3.5 3.3 2.5e-9 0 $tau} "*share*"
refuses "detector, no decay" {detector_fit 266e3 266e3 400e3 2.7 3.3 2.5e-9 0 0} "*positive*"

# figures
set text "Doing analysis at TEMP = 27\nlo_i11 = 7.5e-01\nlo_v11 = 2.18\nKNEE_V = 1.9e-01\n"
set got [figures $text {lo_i11 lo_v11 knee_v}]
close_to "figures lo_i11" [dict get $got lo_i11] 0.75
close_to "figures knee_v, upper case" [dict get $got knee_v] 0.19
refuses "figures, missing" {figures $text {lo_i11 hi_i11}} "*no figure hi_i11*"
refuses "figures, garbled" {figures "lo_i11 = 7.5e-0x1\n" {lo_i11}} "*not a number*"
refuses "figures, nan" {figures "lo_i11 = nan\n" {lo_i11}} "*not a number*"

# rails
set got [rails "* stems\nXRP1 VDD1 vdd1b Rparasitic R=0.033\nXRD11 vdd1b d11 Rparasitic R=0.025\nxm11 d11 g1 s11 norquad_bigfet\n"]
close_to "rails XRP1" [dict get $got XRP1] 0.033
close_to "rails XRD11" [dict get $got XRD11] 0.025
incr count
if {[dict size $got] != 2} {
    puts "FAIL rails: [dict size $got] resistors, want 2"
    incr failures
}
refuses "rails, garbled" {rails "XRP1 VDD1 vdd1b Rparasitic R=0.0x3\n"} "*not a number*"

# diode pair's share: 200 um over 8,000 um, and either order of the lines
set steer "XMX1 VOR VDD2 VDD1 VOR sg13_hv_pmos w=8000u l=0.4u ng=400 m=1\nXMD1 VOR VOR VDD1 VOR sg13_hv_pmos w=200u l=0.4u ng=20 m=1\n"
close_to "diode share" [diode_share $steer] 0.025
set swapped "XMD1 VOR VOR VDD1 VOR sg13_hv_pmos w=400u l=0.4u ng=20 m=1\nXMX1 VOR VDD2 VDD1 VOR sg13_hv_pmos w=8000u l=0.4u ng=400 m=1\n"
close_to "diode share, swapped lines" [diode_share $swapped] 0.05
refuses "diode share, no diode" {diode_share "XMX1 VOR VDD2 VDD1 VOR sg13_hv_pmos w=8000u l=0.4u\n"} "*no XMD1*"
refuses "diode share, garbled width" {diode_share "XMX1 VOR VDD2 VDD1 VOR sg13_hv_pmos w=80x0u l=0.4u\nXMD1 VOR VOR VDD1 VOR sg13_hv_pmos w=200u l=0.4u\n"} "*not a positive number*"

# readers shared with the sweep and the shut-off study: the card, ngspice's failures, make's reason
refuses "card, missing" {card_read "* nothing here\n"} "*no .model norquad_fit*"
refuses "card, garbled" {card_read ".model norquad_fit norquad k=0.4x9\n"} "*k = 0.4x9 is not a number*"
refuses "card, garbled after the first" {card_read ".model norquad_fit norquad r1=1e5 k=0.4x8\n"} "*k = 0.4x8 is not a number*"
refuses "card, no value" {card_read ".model norquad_fit norquad k\n"} "*no name=value*"
same "run, clean" [run_failure "No. of Data Rows : 12076\nvdd1_peak_ma = 9.1e+02\n"] ""
same "run, error" [run_failure "vdd1_peak_ma = 9.1e+02\nError: vector sa is not available\n"] \
    "Error: vector sa is not available"
same "run, measure error" [run_failure "ontime_ns = 1.2e+03\nError: measure t_off out of interval\n"] \
    "Error: measure t_off out of interval"
same "run, timestep" [run_failure "doAnalyses: TRAN:  Timestep too small; time = 1.1e-06\n"] \
    "doAnalyses: TRAN:  Timestep too small; time = 1.1e-06"
set output "make\[1\]: Entering directory '/work/main'\nsignoff sim signoff/norquad.toml model --corner tt --out build/fit/tt/sim > build/fit/tt/sim.txt 2>&1 \\\n  || { cat build/fit/tt/sim.txt; exit 1; }\nmodel tt: the command of bench model exited with 1\nrow model_agreement, not measured\nmake\[1\]: *** \[Makefile:74: build/fit/tt/norquad_fit.spice\] Error 1\nchild process exited abnormally\n"
same "fit reason" [fit_reason $output] "model tt: the command of bench model exited with 1"
same "fit reason, short" [fit_reason "make\[1\]: Entering directory '/x'\nsignoff sim signoff/norquad.toml model --corner tt\nmodel tt: the command of bench model exited with 1\nmake: *** \[x\] Error 1\n"] \
    "model tt: the command of bench model exited with 1"
same "fit reason, make alone" [fit_reason "make: *** No rule to make target 'x'.  Stop.\n"] "make failed with no message"

report "model fits"
