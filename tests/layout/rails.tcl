# The top netlist's bus legs against what layout/norquad.tcl printed when it drew them
# (build/magic/norquad.log, written by `make macro`): every leg's resistor XR<leg> and
# inductor L<leg> in cells/norquad.spice, and no leg in the netlist that the macro does not
# draw. Run from the project root: tclsh tests/layout/rails.tcl [LOG] [NETLIST]

source [file join [file dirname [info script]] common.tcl]

lassign [list build/magic/norquad.log cells/norquad.spice] log netlist
if {[llength $argv] == 2} {lassign $argv log netlist}

# printed legs: name -> {mohm pH}
set drawn {}
foreach line [split [read_text $log] "\n"] {
    if {[regexp {^bus (\S+) +\S+ +(pair|bar) +\S+ +length +\S+ um +width +\S+ um +\S+ sq +(\S+) mohm +(\S+) pH } $line -> name kind mohm ph]} {
        if {![string is double -strict $mohm] || ![string is double -strict $ph]} {error "unparsed bus line: $line"}
        dict set drawn $name [list $mohm $ph]
    } elseif {[string match "bus *" $line]} {
        error "unparsed bus line: $line"
    }
}
if {[dict size $drawn] == 0} {error "$log prints no bus leg"}

# netlist: XRA*/XRB* resistors and LA*/LB* inductors of the top cell
set resistors {}
set inductors {}
foreach line [split [read_text $netlist] "\n"] {
    if {[regexp {^XR([AB]\S*) \S+ \S+ Rparasitic R=(\S+)$} $line -> name ohm]} {
        dict set resistors $name [expr {$ohm * 1000.0}]
    } elseif {[regexp {^L([AB]\S*) \S+ \S+ (\S+)p$} $line -> name ph]} {
        dict set inductors $name $ph
    } elseif {[regexp {^(XR|L)[AB]} $line]} {
        error "unparsed rail line: $line"
    }
}

set passed 0
set failed 0
proc check {ok message} {
    if {$ok} {
        puts "PASS $message"
        incr ::passed
    } else {
        puts "FAIL $message"
        incr ::failed
    }
}
dict for {name figures} $drawn {
    lassign $figures mohm ph
    if {![dict exists $resistors $name] || ![dict exists $inductors $name]} {
        check 0 "$name: no XR$name or L$name in $netlist"
        continue
    }
    set r [dict get $resistors $name]
    set l [dict get $inductors $name]
    check [expr {abs($r - $mohm) <= 0.06 && abs($l - $ph) <= 0.06}] \
        [format "%s: netlist %.1f mohm %.1f pH, drawn %.1f mohm %.1f pH" $name $r $l $mohm $ph]
}
foreach name [lsort -unique [concat [dict keys $resistors] [dict keys $inductors]]] {
    if {![dict exists $drawn $name]} {check 0 "$name: in $netlist, but the macro draws no such leg"}
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
