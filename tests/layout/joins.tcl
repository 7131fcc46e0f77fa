# The top netlist's join straps of drv2 against what layout/norquad.tcl printed when it drew them
# (build/magic/norquad.log, written by `make macro`): a redrawn join must not leave a stale
# resistor behind. Run from the project root: tclsh tests/layout/joins.tcl

source [file join [file dirname [info script]] common.tcl]

# printed straps: net -> list of mohm, parallel straps of one net joined
set drawn {}
foreach line [split [read_text build/magic/norquad.log] "\n"] {
    if {[regexp {^join (\S+) +\S+ +width +\S+ um +length +\S+ um +\S+ sq +(\S+) mohm$} $line -> net mohm]} {
        dict lappend drawn $net $mohm
    } elseif {[string match "join *" $line]} {
        error "unparsed join line: $line"
    }
}
if {[dict size $drawn] != 4} {error "the log prints [dict size $drawn] joined nets, not IN, N1, OUT and VOR"}

# netlist: XRJ<net> in norquad_driver_spaced
set netlist {}
foreach line [split [read_text cells/norquad.spice] "\n"] {
    if {[regexp {^XRJ(\S+) \S+ \S+ Rparasitic R=(\S+)$} $line -> net ohm]} {
        dict set netlist $net [expr {$ohm * 1000.0}]
    }
}

set passed 0
set failed 0
dict for {net values} $drawn {
    set conductance 0
    foreach mohm $values {set conductance [expr {$conductance + 1.0 / $mohm}]}
    set want [expr {1.0 / $conductance}]
    if {![dict exists $netlist $net]} {
        puts "FAIL $net: no XRJ$net in cells/norquad.spice"
        incr failed
    } elseif {abs([dict get $netlist $net] - $want) > 0.15} {
        puts [format "FAIL %s: netlist %.1f mohm, drawn %.1f mohm" $net [dict get $netlist $net] $want]
        incr failed
    } else {
        puts [format "PASS %s: %.1f mohm" $net $want]
        incr passed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
