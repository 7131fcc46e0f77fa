# Ground diode layout, shared by both leaves: one diode-connected sg13_hv NMOS in two rows
# of 100 fingers, its p+ rings on the source. The leaf script sets cell, drain and source.

source layout/rows.tcl

load ${cell}_work -silent
box values 0 0 0 0

# Floorplan
# The rows fill the cell, with room for the gate spines at each end. The Metal5 plane is the
# source, with four drain islands cut out of it over the drain band; between the islands,
# bridges of the plane carry row 1's source current south. TopMetal1 takes the source out
# along the south edge and the drain over the rest of the cell.
set x0 2.2
set width [expr {$ringw + 2 * $x0}]
set y0 2.0
set y1 [expr {$y0 + $ringh}]
set top [expr {2 * $y1}]
set gap 0.6
set bridge 10.0
set islands 4
set pitch [expr {$width / $islands}]
set island [expr {$pitch - $bridge - 2 * $gap}]
set sourcebar 7.0
set drainbar [expr {$sourcebar + 1.8}]

# Finger rows, gate spines, ring ties, bands and strip vias
set rows [finger_rows $x0 $y0 $width $gap]
dict with rows {}

# Gate to drain: Via2 from each spine up to the drain band
cuts via2 $spinew $dlow [expr {$spinew + 0.8}] $dhigh
cuts via2 $spinee $dlow [expr {$spinee + 0.8}] $dhigh

# Source plane on Metal5, with the drain islands cut out of it; half a bridge at each end
rect m5 0 0 $width $top
for {set i 0} {$i < $islands} {incr i} {
    set ix [expr {$bridge / 2 + $gap + $i * $pitch}]
    hole m5 [expr {$ix - $gap}] [expr {$dlow - $gap}] [expr {$ix + $island + $gap}] [expr {$dhigh + $gap}]
    rect m5 $ix $dlow [expr {$ix + $island}] $dhigh
    cuts via4 $ix $dlow [expr {$ix + $island}] $dhigh
    rect via5 [expr {$ix + 0.45}] [expr {max($dlow + 0.45, $drainbar + 0.5)}] [expr {$ix + $island - 0.45}] [expr {$dhigh - 0.45}]
}

# TopMetal1: source bar along the south edge, drain over the rest
rect m6 0 0 $width $sourcebar
rect via5 0.5 0.5 [expr {$width - 0.5}] [expr {$sourcebar - 0.5}]
rect m6 0 $drainbar $width $top

# Flat cell, ports in the order VSS1 VSS2
flatten $cell
load $cell
box values 0.5um 0.5um 4.5um 4.5um
label $source c m6
port make [expr {[lsearch {VSS1 VSS2} $source] + 1}]
box values 0.5um [expr {$top - 4.5}]um 4.5um [expr {$top - 0.5}]um
label $drain c m6
port make [expr {[lsearch {VSS1 VSS2} $drain] + 1}]

# Straps, for the top netlist's rail resistors
set riser [expr {($dlow + $dhigh) / 2}]
strap $drain "Metal3+Metal4" [expr {$dhigh - $dlow}] [expr {$bridge / 2 + $gap}] "drain band, half a bridge to the next island (8 in parallel)"
strap $drain TopMetal1 $width [expr {$top - $riser}] "drain islands to the north edge"
strap $source Metal5 $width [expr {($s1low + $s1high) / 2 - ($dhigh + $gap) + ($dlow - $gap) - $sourcebar / 2}] "row 1's band to the bridges, and the bridges to the source bar (row 1's half)"
strap $source Metal5 [expr {$islands * $bridge}] [expr {$dhigh - $dlow + 2 * $gap}] "bridges between the islands (row 1's half)"
strap $source TopMetal1 $width $sourcebar "source bar along the south edge"

select top cell
puts [format "cell %s %.2f x %.2f um" $cell {*}[box size]]
gds write build/gds/$cell.gds

# Magic writes the GDS even where a via region has no room for its cuts: remove it then.
if {[feedback count] > 0} {
    puts "$cell: [feedback count] CIF errors, GDS removed"
    file delete build/gds/$cell.gds
}
quit -noprompt
