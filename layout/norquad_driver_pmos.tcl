# norquad_driver_pmos layout: inverter 1's and 2's PMOS in one n-well on VOR

drc off
units microns
load norquad_driver_pmos_parts

source layout/driver.tcl

# OUT and VOR also run out to the right edge (x = 116.36 um, the NMOS half's width) beside
# the n-well.
set width 116.36

# the PMOS pair in one n-well, 2 um above the NMOS half's devices
# The ring sides lie 0.77 um inside a PMOS box (n-well).
set pmos_y 13.1
set mp1 [mos sg13_hv_pmos mp1 0 $pmos_y 20 0.4 30 0.77]
set mp2 [mos sg13_hv_pmos mp2 [dict get $mp1 x2] $pmos_y 20 0.4 100 0.77]
set edge_y $pmos_y
set arm_y [expr {$edge_y + 0.5}]

# VOR: PMOS sources and the n-well ring, Metal3 to Metal5 across the row, Metal5 down
# to the edge. Inverter 2 draws about 0.5 A from it for a few hundred ps while it charges
# the BigFET gates.
strap $mp1 top 1 1
strap $mp2 top 1 1
lassign [band $mp1 top] vor_y1 vor_y2
set vor_x1 [expr {[ring_left $mp1] - 0.3}]
rect metal3 [ring_left $mp1] $vor_y1 [ring_right $mp2] $vor_y2
rect metal4 $vor_x1 $vor_y1 $width $vor_y2
rect metal5 $vor_x1 $vor_y1 $width $vor_y2
rect via3 [first_strip $mp1] [expr {$vor_y1 + 0.1}] [last_strip $mp2] [expr {$vor_y2 - 0.1}]
rect via4 [first_strip $mp1] [expr {$vor_y1 + 0.1}] [expr {$width - 0.2}] [expr {$vor_y2 - 0.1}]
rect metal5 [lindex $vor_column 0] $edge_y [lindex $vor_column 1] $vor_y2

# OUT: inverter 2's drains, Metal3 and Metal4 under the VOR strap, Metal4 down to the edge
# beside the n-well
strap $mp2 bottom 0
lassign [band $mp2 bottom] out_y1 out_y2
rect metal4 [expr {[first_strip $mp2] - 0.3}] $out_y1 $width $out_y2
rect via3 [first_strip $mp2] [expr {$out_y1 + 0.1}] [last_strip $mp2] [expr {$out_y2 - 0.1}]
rect metal4 [lindex $out_column 0] $edge_y [lindex $out_column 1] $out_y2

# N1: inverter 1's drains, Metal4 down to the edge
strap $mp1 bottom 0
lassign [band $mp1 bottom] n1_y1 n1_y2
lassign $n1_column n1_x1 n1_x2
rect metal4 $n1_x1 $edge_y $n1_x2 $n1_y2
rect via3 [expr {$n1_x1 + 0.1}] [expr {$n1_y1 + 0.1}] [expr {$n1_x2 - 0.1}] [expr {$n1_y2 - 0.1}]

# gates: Metal2 from each gate bus down to the edge, IN on MP1 and N1 on MP2
set gate_y2 [expr {[gate_bus $mp1 bottom] + 0.145}]
rect metal2 [lindex $in_column 0] $edge_y [lindex $in_column 1] $gate_y2
rect metal2 [lindex $gate_column 0] $edge_y [lindex $gate_column 1] $gate_y2

# N1 arm over to MP2's gate, along the bottom edge over the ring
set arm_x [expr {[lindex $gate_column 0] + 4.0}]
rect metal4 $n1_x2 $edge_y [expr {$arm_x + 0.5}] [expr {$arm_y + 0.5}]
rect metal3 [expr {$arm_x - 0.5}] $edge_y [expr {$arm_x + 0.5}] [expr {$arm_y + 0.5}]
rect via3 [expr {$arm_x - 0.3}] [expr {$arm_y - 0.3}] [expr {$arm_x + 0.3}] [expr {$arm_y + 0.3}]
rect via2 [expr {$arm_x - 0.3}] [expr {$arm_y - 0.3}] [expr {$arm_x + 0.3}] [expr {$arm_y + 0.3}]

# ports, IN, N1 and OUT on the bottom edge
set label_y [expr {$edge_y + 0.5}]
port_label VOR 1 metal5 [first_strip $mp2] $vor_y1 [last_strip $mp2] $vor_y2
port_label IN 2 metal2 [lindex $in_column 0] $edge_y [lindex $in_column 1] $label_y
port_label N1 3 metal4 $n1_x1 $edge_y $n1_x2 $label_y
port_label OUT 4 metal4 [lindex $out_column 0] $edge_y [lindex $out_column 1] $label_y

# strap sizes
report VOR metal3+metal4+metal5 along $vor_x1 $vor_y1 $width $vor_y2
report VOR metal5 up [lindex $vor_column 0] $edge_y [lindex $vor_column 1] $vor_y2
# inverter 2's gate charge: the band from the port's middle to one end of MP2
report VOR metal3+metal4+metal5 along [first_strip $mp2] $vor_y1 \
    [expr {([first_strip $mp2] + [last_strip $mp2]) / 2.0}] $vor_y2
report OUT metal3+metal4 along [expr {[first_strip $mp2] - 0.3}] $out_y1 $width $out_y2
report OUT metal4 up [lindex $out_column 0] $edge_y [lindex $out_column 1] $out_y2
report N1 metal4 up $n1_x1 $edge_y $n1_x2 $n1_y2

write_cell norquad_driver_pmos
quit -noprompt
