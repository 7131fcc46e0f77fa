# Checks shared by the model's known-answer tests: each counts its case and prints a failure

set failures 0
set count 0
# relative tolerance of close_to where a case gives none
set tolerance 1e-9

proc close_to {name got want {tolerance ""}} {
    global failures count
    if {$tolerance eq ""} {
        set tolerance $::tolerance
    }
    incr count
    if {![string is double -strict $got] || abs($got - $want) > $tolerance * max(abs($want), 1e-30)} {
        puts "FAIL $name: got $got, want $want"
        incr failures
    }
}

proc same {name got want} {
    global failures count
    incr count
    if {$got ne $want} {
        puts "FAIL $name: got '$got', want '$want'"
        incr failures
    }
}

proc refuses {name script pattern} {
    global failures count
    incr count
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL $name: accepted"
        incr failures
    } elseif {![string match $pattern $message]} {
        puts "FAIL $name: refused for another reason: $message"
        incr failures
    }
}

# the last line, and the exit status: 1 if any case failed
proc report {what} {
    global failures count
    puts "$what: [expr {$count - $failures}] of $count cases pass"
    exit [expr {$failures > 0}]
}
