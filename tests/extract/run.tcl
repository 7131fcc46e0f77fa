# Known-answer tests of layout/pex_netlist.tcl, the extraction's netlist step.
# Run from the project root: tclsh tests/extract/run.tcl

source layout/pex_netlist.tcl

set passed 0
set failed 0

proc case_text {name} {
    set file [open tests/cases/$name]
    set text [read $file]
    close $file
    return $text
}

proc check {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc expect_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        check $name [string match $pattern $message] "error '$message'"
    } else {
        check $name 0 "no error"
    }
}

# ports reordered, continuation joined, MOS lines only get pre_layout=0
set out [pex_netlist norquad_bigfet [case_text pex_raw_known.spice] {D G S}]
set lines [split $out "\n"]
check known_ports [expr {[lsearch -exact $lines ".subckt norquad_bigfet D G S"] >= 0}] $out
check known_mos [expr {[lsearch -exact $lines "X0 D G S S sg13_hv_nmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=0.45u M=200 pre_layout=0"] >= 0}] $out
check known_cap_untouched [expr {[lsearch -exact $lines "X1 D S cap_cmim l=28u w=28u"] >= 0}] $out

# a_5# and a_6# reach only capacitors; a_1# sits on a resistor
check known_ties [expr {[regexp -all {\nRfloat} $out] == 2}] $out
check known_tie_net [expr {[lsearch -exact $lines "Rfloat1 a_5# S 1e15"] >= 0 && [lsearch -exact $lines "Rfloat2 a_6# S 1e15"] >= 0}] $out
check known_ties_inside [expr {[lsearch -exact $lines "Rfloat2 a_6# S 1e15"] + 1 == [lsearch -exact $lines ".ends"]}] $out

# substrate from the first NMOS or resistor body, in both orders
set text [case_text pex_raw_bodies.spice]
set out [pex_netlist cellx $text {A B VSUB}]
check bodies_resistor_first [expr {[string first "Rfloat1 a_9# VSUB 1e15" $out] >= 0}] $out
set swapped [string map {"X0 A B VSUB rppd" "X9 A B VSUB rppd"} $text]
set swapped [regsub {(X9 [^\n]*\n)((?:[^\n]*\n){2})} $swapped {\2\1}]
set out [pex_netlist cellx $swapped {A B VSUB}]
check bodies_nmos_first [expr {[string first "Rfloat1 a_9# VSUB2 1e15" $out] >= 0}] $out

# no tap: the untied substrate's capacitors go to node 0, which other floating nets are tied to
set text [case_text pex_raw_untied.spice]
set out [pex_netlist norquad_driver_pmos $text {VOR IN N1 OUT} sub]
set lines [split $out "\n"]
check untied_first [expr {[lsearch -exact $lines "C1 0 OUT 4.75479f"] >= 0}] $out
check untied_second [expr {[lsearch -exact $lines "C2 N1 0 9.00332f"] >= 0}] $out
check untied_other_cap [expr {[lsearch -exact $lines "C0 OUT VOR 0.38616p"] >= 0}] $out
check untied_ties [expr {[regexp -all {\nRfloat} $out] == 1 && [lsearch -exact $lines "Rfloat1 a_7# 0 1e15"] >= 0}] $out
check untied_no_sub [expr {![regexp {\n[^*][^\n]*\msub\M} $out]}] $out

# garbled or mismatched input must fail
expect_error wrong_ports {pex_netlist norquad_bigfet [case_text pex_raw_known.spice] {D G X}} "ports*"
expect_error wrong_cell {pex_netlist other [case_text pex_raw_known.spice] {D G S}} "extraction left a subcircuit*"
expect_error no_subckt {pex_netlist norquad_bigfet "X0 D G S S sg13_hv_nmos w=1u l=1u\n.ends" {D G S}} "no subcircuit*"
expect_error no_ends {pex_netlist norquad_bigfet ".subckt norquad_bigfet D G S\nC0 a_1# D 1f" {D G S}} "no .ends*"
expect_error no_body {pex_netlist celly [case_text pex_raw_nobody.spice] {A B}} "no NMOS or resistor body*"
expect_error untied_unnamed {pex_netlist norquad_driver_pmos [case_text pex_raw_untied.spice] {VOR IN N1 OUT}} "no NMOS or resistor body*"
expect_error no_ports {pex_netlist celly [case_text pex_raw_nobody.spice] {}} "no ports*"
check schematic_ports [expr {[schematic_ports "**.subckt x A B\n*.iopin VOR\n*.ipin IN\n*.opin OUT\n*.iopin VSS"] eq {VOR IN OUT VSS}}] ""

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
