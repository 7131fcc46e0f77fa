# Magic's ext2spice output into the netlist that the benches simulate

# raw: the ext2spice text; ports: the schematic's port order; untied: the name Magic gives
# a substrate that no tap reaches. Returns the new text.
proc pex_netlist {cell raw ports {untied ""}} {
    if {![llength $ports]} {error "no ports for $cell"}

    # ports in the schematic's order; the kit's MOS models add their own overlap and
    # fringe capacitance unless pre_layout=0, and extraction has them already
    set lines {}
    set found 0
    foreach line [split [string map {"\n+" ""} $raw] "\n"] {
        if {[regexp -nocase {^\.subckt +(\S+) *(.*)$} $line -> name extracted]} {
            if {$name ne $cell} {error "extraction left a subcircuit $name"}
            if {[lsort $extracted] ne [lsort $ports]} {
                error "ports [lsort $extracted] against the schematic's [lsort $ports]"
            }
            set line ".subckt $cell $ports"
            incr found
        } elseif {[regexp {^X\S* .* sg13_(hv|lv)_(nmos|pmos) } $line]} {
            append line " pre_layout=0"
        }
        lappend lines $line
    }
    if {$found != 1} {error "no subcircuit $cell in the extraction"}
    set ends [lsearch -exact $lines .ends]
    if {$ends < 0} {error "no .ends in the extraction"}

    # device nets, and the substrate: the body of the first NMOS or resistor
    set wired $ports
    set substrate ""
    foreach line $lines {
        if {[regexp {^X\S* (.*)$} $line -> rest]} {
            set nodes [lrange [regexp -all -inline {\S+} [regsub { [A-Za-z_]+=.*$} $rest ""]] 0 end-1]
            lappend wired {*}$nodes
            if {$substrate eq "" && [regexp { (sg13_(hv|lv)_nmos|rppd|rhigh|rsil) } $line]} {
                set substrate [lindex $nodes end]
            }
        }
    }

    # A cell with no NMOS or resistor (a PMOS row in its own n-well) has no substrate tap:
    # its capacitors to the substrate go to the simulator's ground, as signoff's own
    # extraction puts them.
    if {$substrate eq "" && $untied ne ""} {
        set mapped {}
        set found 0
        foreach line $lines {
            if {[regexp {^(C\S*) (\S+) (\S+) (.*)$} $line -> name a b rest] && $untied in [list $a $b]} {
                if {$a eq $untied} {set a 0}
                if {$b eq $untied} {set b 0}
                set line "$name $a $b $rest"
                set found 1
            }
            lappend mapped $line
        }
        if {$found} {
            set lines $mapped
            set substrate 0
            lappend wired 0
        }
    }

    # Nets that only capacitors reach (resistor bodies) leave the operating point singular:
    # tie each to the substrate through 1e15 ohm, a DC path only.
    set floating {}
    foreach line $lines {
        if {[regexp {^C\S* (\S+) (\S+) } $line -> a b]} {
            foreach net [list $a $b] {
                if {$net ni $wired && $net ni $floating} {lappend floating $net}
            }
        }
    }
    if {[llength $floating] && $substrate eq ""} {error "no NMOS or resistor body to find the substrate net"}
    set ties {}
    set k 0
    foreach net $floating {lappend ties "Rfloat[incr k] $net $substrate 1e15"}
    return [join [linsert $lines $ends {*}$ties] "\n"]
}

# port order of an xschem netlist (its *.iopin, *.ipin and *.opin lines), or of a
# hand-written one (its first .subckt line)
proc schematic_ports {text} {
    set ports {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt +\S+ +(.*)$} $line -> list]} {
            if {![llength $ports]} {set ports [regexp -all -inline {\S+} $list]}
            break
        }
        if {[regexp {^\*\.(iopin|ipin|opin) +(\S+)} $line -> kind port]} {lappend ports $port}
    }
    return $ports
}
