# Extraction for simulation: capacitance only, parallel fingers merged into one device
# Run from the project root as: CELL=name magic -dnull -noconsole -rcfile <kit magicrc> layout/extract.tcl
# A 200-finger BigFET extracted finger by finger simulates about 80 times slower than the
# same device merged, with the same figures to the last digit (bigfet_path at ss_hot).

set cell $::env(CELL)
set out build/pex/$cell.spice
file mkdir build/pex/work

# read the written layout, flat: a cell with instances (the macro) is flattened first, since
# Magic extracts the macro's overlaps of parent and child in minutes and the flat copy in
# seconds
gds readonly true
gds read build/gds/$cell.gds
load $cell
select top cell
if {[llength [cellname list children $cell]]} {
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    load $cell
    select top cell
}

# extract
extract path build/pex/work
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -p build/pex/work -o build/pex/work/$cell.spice

# the netlist, ports in the schematic's order
source layout/pex_netlist.tcl
set file [open build/netlist/$cell.spice]
set ports [schematic_ports [read $file]]
close $file
set file [open build/pex/work/$cell.spice]
set raw [read $file]
close $file
# Magic's name for a substrate that no tap reaches (the kit's magicrc sets SUB)
set text [pex_netlist $cell $raw $ports [string trimright $::SUB !]]
set netlist [open $out w]
puts $netlist "* $cell, extracted by Magic from build/gds/$cell.gds (layout/extract.tcl)"
puts $netlist $text
close $netlist
puts "extract: $out, [regexp -all {\nRfloat} $text] capacitance-only nets tied off"
quit -noprompt
