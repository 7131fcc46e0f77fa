# norquad_bigfet layout: two rows of 100 fingers under a 3 x 3 D-S MIM array (um)

source layout/rows.tcl

load norquad_bigfet_work -silent
box values 0 0 0 0

# Floorplan
# The Metal5 plane under the MIM is the source. The drain band rises to TopMetal1 through
# four Metal5 islands, one beside each MIM column, and TopMetal1 takes the source out along
# the south edge, clear of the MIM.
# Islands 4.4 um wide hold 4 x 17 TopVia1 cuts each: at 2 A a central island carries about
# 0.83 A, 12 mA a cut (2.6 um islands held 34 cuts, 23 mA a cut).
set island 4.4
set gap 0.6
set plate 29.2
set pitch [expr {$plate + 2 * $gap + $island}]
set width [expr {4 * $island + 6 * $gap + 3 * $plate}]
set mimbottom 8.6
set mimpitch 28.6
set top [expr {$mimbottom - $gap + 2 * $mimpitch + $plate}]
set sourcebar 7.0

set x0 [expr {($width - $ringw) / 2}]
set y0 2.0

# Finger rows, gate spines, ring ties, bands and strip vias
set rows [finger_rows $x0 $y0 $width $gap]
dict with rows {}

# G from the west edge to the west spine
rect m2 0 [expr {$y0 + 7.6}] $spinew [expr {$y0 + 8.6}]

# MIM units, 28 x 28 um
set cap {w 28 l 28 doports 0}
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        place mim$i$j cap_cmim $cap [expr {$island + $gap + $i * $pitch}] \
            [expr {$mimbottom - $gap + $j * $mimpitch}]
    }
}

# Source plane on Metal5, with the drain islands cut out of it
rect m5 0 0 $width $top
for {set i 0} {$i < 4} {incr i} {
    set ix [expr {$i * $pitch}]
    hole m5 [expr {$ix - $gap}] [expr {$dlow - $gap}] [expr {$ix + $island + $gap}] [expr {$dhigh + $gap}]
    rect m5 $ix $dlow [expr {$ix + $island}] $dhigh
    cuts via4 $ix $dlow [expr {$ix + $island}] $dhigh
    rect via5 [expr {$ix + 0.45}] [expr {$dlow + 0.45}] [expr {$ix + $island - 0.45}] [expr {$dhigh - 0.45}]
}

# TopMetal1: source bar along the south edge, drain over the MIM and the islands
rect m6 0 0 $width $sourcebar
rect via5 0.5 0.5 [expr {$width - 0.5}] [expr {$sourcebar - 0.5}]
rect m6 0 [expr {$mimbottom + 0.2}] $width $top

# Flat cell, ports
flatten norquad_bigfet
load norquad_bigfet
box values 0.5um 0.5um 4.5um 4.5um
label S c m6
port make 3
box values 0.5um [expr {$top - 4.5}]um 4.5um [expr {$top - 0.5}]um
label D c m6
port make 1
box values 0.2um [expr {$y0 + 7.7}]um 1.2um [expr {$y0 + 8.5}]um
label G c m2
port make 2

# Straps, for the top netlist's rail resistors
set riser [expr {($dlow + $dhigh) / 2}]
strap D "Metal3+Metal4" [expr {$dhigh - $dlow}] [expr {$pitch / 2}] "drain band, half the pitch between risers (8 in parallel)"
strap D TopMetal1 $width [expr {$top - $riser}] "drain risers to the north edge"
strap S "Metal5" $width [expr {($s1low + $s1high) / 2 - $sourcebar / 2}] "row 1's source band to the source bar"
strap S TopMetal1 $width $sourcebar "source bar along the south edge"

select top cell
puts [format "cell norquad_bigfet %.2f x %.2f um" {*}[box size]]
gds write build/gds/norquad_bigfet.gds

# Magic writes the GDS even where a via region has no room for its cuts: remove it then.
if {[feedback count] > 0} {
    puts "norquad_bigfet: [feedback count] CIF errors, GDS removed"
    file delete build/gds/norquad_bigfet.gds
}
quit -noprompt
