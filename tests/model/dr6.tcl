# Known-answer tests of the DR-6 record's arithmetic and readers (model/dr6.tcl)

source [file join [file dirname [info script]] .. .. model dr6.tcl]

source [file join [file dirname [info script]] check.tcl]

# corner supplies, from a limits file's corner list
set limits {
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vdd2 = 3.3}

[[corner]]
name = "ff_hot"             # fast and hot
process = "ff"
vdd = 3.6
temp = 105
res = "bcs"
params = {vdd2 = 3.5}

[[spec]]
name = "cross_clamp_1a"
max = 5.0
}
lassign [corner_supplies $limits ff_hot] vdd vdd2
close_to "corner vdd" $vdd 3.6
close_to "corner vdd2" $vdd2 3.5
lassign [corner_supplies $limits tt] vdd vdd2
close_to "corner tt vdd" $vdd 3.3
refuses "corner, missing" {corner_supplies $limits ss_cold} "*no corner ss_cold*"
refuses "corner, garbled vdd" {corner_supplies [string map {"vdd = 3.6" "vdd = 3.x6"} $limits] ff_hot} "*not a number*"
refuses "corner, no vdd2" {corner_supplies [string map {"params = {vdd2 = 3.5}" ""} $limits] ff_hot} "*no vdd2*"

# model card
set card "* fitted at ff_hot\n.model norquad_fit norquad ron_11=1.39703 k=0.503164 vs=0.00253138 c=4.57285e-12\n"
set got [card_params $card {k vs c}]
close_to "card k" [dict get $got k] 0.503164
close_to "card vs" [dict get $got vs] 0.00253138
close_to "card c" [dict get $got c] 4.57285e-12
refuses "card, missing" {card_params $card {k vw}} "*no parameter vw*"
refuses "card, garbled" {card_params ".model norquad_fit norquad k=0.5x3\n" {k}} "*not a number*"

# Verilog-A default
set va "    parameter real vs = 0.02 from (0:inf);\n    parameter real vw = 0.025 from (0:inf);\n"
close_to "va vw" [va_default $va vw] 0.025
close_to "va vs" [va_default $va vs] 0.02
refuses "va, missing" {va_default $va vtp} "*no parameter vtp*"
refuses "va, garbled" {va_default "parameter real vw = 0.0x25;\n" vw} "*not a number*"

# driver law: parameters from the card, else the source's defaults; a changed law is refused
set law {{vg1 = V(vss1) + `STEP(V(trig, vss1) - k * V(vor, vss1));}}
set va "    parameter real k = 0.5 from (0:1);\n    parameter real vtn = 0.6 from \[0:inf);\n        vg1 = V(vss1)\n            + `STEP(V(trig, vss1) - k * V(vor, vss1));\n"
set got [law_params ".model norquad_fit norquad k=0.503164\n" $va $law {k vtn}]
close_to "law k from the card" [dict get $got k] 0.503164
close_to "law vtn from the source" [dict get $got vtn] 0.6
refuses "law, changed" {law_params ".model norquad_fit norquad k=0.5\n" [string map {"k * V" "0.5 * V"} $va] $law {k}} "*changed its driver law*"
refuses "law, garbled card" {law_params ".model norquad_fit norquad k=0.5x\n" $va $law {k}} "*not a number*"
refuses "law, nowhere" {law_params ".model norquad_fit norquad k=0.5\n" $va $law {vs}} "*no parameter vs in the Verilog-A*"

# differences: signed percent against the transistors, over 10 % flagged
lassign [difference 2.0 2.2] percent over
close_to "difference +10 %" $percent 10.0
same "difference +10 % is not over" $over 0
lassign [difference 2.0 1.7] percent over
close_to "difference -15 %" $percent -15.0
same "difference -15 % is over" $over 1
lassign [difference -0.5 -0.6] percent over
close_to "difference, negative figure" $percent -20.0
same "difference, both zero" [difference 0 0.0] {0.0 0}
same "difference, transistors zero" [difference 0 1e-9] {- 1}

# preset outcome
set bvdss {tbv_ns vor_bv_v trig_bv_v vgs12_bv_v}
set fired {vclamp_v vpeak_v vgs_min_v idut_a}
set text "t_bv = 2.28e-09\ntbv_ns = 2.28\nvor_bv_v = 5.27\ntrig_bv_v = 1.57\nvgs12_bv_v = 1.09e-02\n"
lassign [preset_outcome $text $bvdss $fired] kind figures
same "preset, BVDSS" $kind bvdss
close_to "preset tbv_ns" [dict get $figures tbv_ns] 2.28
set text "vclamp_v = 2.24 at= 2.0e-08\nvclamp_v = 2.24\nvgs_min_v = 1.57\nvpeak_v = 2.25\nidut_a = 1.055\n"
lassign [preset_outcome $text $bvdss $fired] kind figures
same "preset, fired" $kind fired
close_to "preset vclamp_v" [dict get $figures vclamp_v] 2.24
refuses "preset, nothing printed" {preset_outcome "Note: Simulation executed\n" $bvdss $fired} "*neither*"
refuses "preset, a figure missing" {preset_outcome "tbv_ns = 2.28\nvor_bv_v = 5.27\n" $bvdss $fired} "*no figure trig_bv_v*"
refuses "preset, garbled" {preset_outcome "tbv_ns = 2.2x8\nvor_bv_v = 5.27\ntrig_bv_v = 1.5\nvgs12_bv_v = 0\n" $bvdss $fired} "*not a number*"

# table: a row over the limit gets its cause, one without a cause says so
lassign [table {{"peak, uA" peak_ua 20.0 40.0} {"VOR, V" vor_v 3.6 3.6} {"TRIG, V" trig_v 0.17 0.14}} {peak_ua {Known cause.}}] lines over keys
same "table keys" $keys {peak_ua trig_v}
same "table lines" [llength $lines] 4
same "table over" [llength $over] 2
same "table cause" [string match "*peak, uA, over 10 %*Known cause.*" [lindex $over 0]] 1
same "table no cause" [string match "*TRIG, V, over 10 %*Cause not found.*" [lindex $over 1]] 1

# table: a side that did not run is shown as "-" and never counts as over
lassign [table {{"peak, uA" peak_ua "" 40.0}} {}] lines over keys
same "table, one side missing" [string match "*peak, uA*-*40*-" [lindex $lines 1]] 1
same "table, one side missing is not over" [llength $over] 0

report "dr6 record"
