# norquad_driver_nmos layout: inverter 1's and 2's NMOS, the N1 pull-up, the OUT pull-down and the hold

drc off
units microns
load norquad_driver_nmos_parts

source layout/driver.tcl

# rows, bottom up: RFB, RPU, RPD, the NMOS pair
set rpu_length 100
set rpd_length 115
set rfb_length 128.6
set rpd [device rppd rpd 0.5 2.0 1 w 1 l $rpd_length guard 0 bar 0 doports 0]
set width [lindex $rpd 2]
set rpu [device rppd rpu 0 0 1 w 1 l $rpu_length guard 0 bar 0 doports 0]
set rpu [device_move rpu [expr {$width - ([lindex $rpu 2] - [lindex $rpu 0])}] 0]

# RFB: 12 segments at the generator's 1.48 um pitch, 1 um below RPU
set rfb_pitch 1.48
set rfb [device rppd rfb 0 0 1 w 1 l $rfb_length nx 12 guard 0 bar 0 doports 0]
set rfb [device_move rfb 0 [expr {-1.0 - ([lindex $rfb 3] - [lindex $rfb 1])}]]

# MN1 in 5 um fingers, MN2 one 2 um finger. Their drain and source Metal2 covers 90 %
# (MN2 80 %) of the finger only: at full length it ends too close to the gate bus for
# the Metal2 spacing.
# The ring sides lie 0.46 um inside an NMOS box.
set nmos_y [expr {[lindex $rpd 3] + 1.0}]
set mn1 [mos sg13_hv_nmos mn1 0 $nmos_y 5 0.45 40 0.46 90]
# Boxes overlap a little to join the thick-oxide areas. MN2 is aligned to MN1's top,
# so that both gate buses sit at the same height.
set mn2_x [expr {[dict get $mn1 x2] - 0.2}]
set mn2 [mos sg13_hv_nmos mn2 $mn2_x $nmos_y 2 10 1 0.46 80]
set mn2 [mos_move $mn2 mn2 $mn2_x [expr {[dict get $mn1 y2] - ([dict get $mn2 y2] - [dict get $mn2 y1])}]]
set edge_y [expr {[dict get $mn1 y2] + 2.0}]
set arm_y [expr {[dict get $mn1 y2] + 1.0}]

# N1: inverter 1's drains, Metal4 up to the edge
strap $mn1 top 0
lassign [band $mn1 top] n1_low n1_high
lassign $n1_column n1_x1 n1_x2
rect metal4 $n1_x1 $n1_low $n1_x2 $edge_y
rect via3 [expr {$n1_x1 + 0.1}] [expr {$n1_low + 0.1}] [expr {$n1_x2 - 0.1}] [expr {$n1_high - 0.1}]

# gates: Metal2 from each gate bus up to the edge, IN on MN1 and N1 on MN2
set gate_y1 [expr {[gate_bus $mn1 top] - 0.145}]
rect metal2 [lindex $in_column 0] $gate_y1 [lindex $in_column 1] $edge_y
rect metal2 [lindex $gate_column 0] $gate_y1 [lindex $gate_column 1] $edge_y

# N1 arm over to MN2's gate
set arm_x [expr {[first_strip $mn2] + 4.0}]
set in_x [expr {[lindex $in_column 0] + 1.0}]
rect metal4 $n1_x2 [expr {$arm_y - 0.5}] [expr {$arm_x + 0.5}] [expr {$arm_y + 0.5}]
rect metal3 [expr {$arm_x - 0.5}] [expr {$arm_y - 0.5}] [expr {$arm_x + 0.5}] [expr {$arm_y + 0.5}]
rect via3 [expr {$arm_x - 0.3}] [expr {$arm_y - 0.3}] [expr {$arm_x + 0.3}] [expr {$arm_y + 0.3}]
rect via2 [expr {$arm_x - 0.3}] [expr {$arm_y - 0.3}] [expr {$arm_x + 0.3}] [expr {$arm_y + 0.3}]

# OUT: MN2's drain, Metal3 up at its right end, Metal4 over to the riser at the right edge
strap $mn2 top 0
lassign [band $mn2 top] link_y1
set link_x2 [expr {[last_strip $mn2] + 0.3}]
set link_x1 [expr {$link_x2 - 1.0}]
set link_y2 [expr {$arm_y + 0.5}]
rect metal3 $link_x1 $link_y1 $link_x2 $link_y2
rect via3 [expr {$link_x1 + 0.2}] [expr {$arm_y - 0.3}] [expr {$link_x2 - 0.2}] [expr {$arm_y + 0.3}]
rect metal4 $link_x1 [expr {$arm_y - 0.5}] $width $link_y2

# VSS: NMOS sources and guard rings
strap $mn1 bottom 1 1
strap $mn2 bottom 1 1
lassign [band $mn1 bottom] vss_y1 vss_y2
rect metal3 [ring_left $mn1] $vss_y1 [ring_right $mn2] $vss_y2
# MN2 sits higher: its Metal3 reaches down to the common strap
rect metal3 [expr {[ring_left $mn2] - 0.3}] $vss_y1 [expr {[ring_right $mn2] + 0.3}] [lindex [band $mn2 bottom] 1]

# resistor heads: Metal2, 0.19 um in from each end of the poly
set rpu_y [expr {([lindex $rpu 1] + [lindex $rpu 3]) / 2.0}]
set rpd_y [expr {([lindex $rpd 1] + [lindex $rpd 3]) / 2.0}]
set rpu_left [expr {[lindex $rpu 0] + 0.19}]
set rpd_left [expr {[lindex $rpd 0] + 0.19}]
set right_head [expr {$width - 0.19}]

# RPU: N1 on the left, VOR on the right up Metal5 to the edge
head_stack $rpu_left $rpu_y metal4
rect metal4 [expr {$rpu_left - 1.5}] [expr {$rpu_y - 0.35}] [expr {$rpu_left + 1.5}] $n1_low
head_stack $right_head $rpu_y metal5
rect metal5 [lindex $vor_column 0] [expr {$rpu_y - 0.35}] [lindex $vor_column 1] $edge_y

# RPD: OUT on the right up Metal4 to the edge, VSS on the left up Metal3
head_stack $right_head $rpd_y metal4
rect metal4 [lindex $out_column 0] [expr {$rpd_y - 0.35}] [lindex $out_column 1] $edge_y
rect via2 [expr {$rpd_left - 0.1}] [expr {$rpd_y - 0.1}] [expr {$rpd_left + 0.1}] [expr {$rpd_y + 0.1}]
rect metal3 [expr {$rpd_left - 0.3}] [expr {$rpd_y - 0.35}] [expr {$rpd_left + 0.3}] $vss_y2

# RFB: series links at alternate ends, both terminals on the left
set rfb_left [expr {[lindex $rfb 0] + 0.19}]
set rfb_right [expr {[lindex $rfb 2] - 0.19}]
proc rfb_y {k} {return [expr {[lindex $::rfb 1] + $k * $::rfb_pitch + 0.5}]}
for {set k 0} {$k < 11} {incr k} {
    set x [expr {$k % 2 ? $rfb_left : $rfb_right}]
    rect metal2 [expr {$x - 0.185}] [expr {[rfb_y $k] - 0.43}] [expr {$x + 0.185}] [expr {[rfb_y [expr {$k + 1}]] + 0.43}]
}

# RFB to IN: Metal4 up the left edge, Metal3 into the gate bar
head_stack $rfb_left [rfb_y 11] metal4
rect metal4 [expr {$rfb_left - 0.35}] [expr {[rfb_y 11] - 0.35}] [expr {$rfb_left + 0.35}] [expr {$arm_y + 0.35}]
rect via3 [expr {$rfb_left - 0.1}] [expr {$arm_y - 0.1}] [expr {$rfb_left + 0.1}] [expr {$arm_y + 0.1}]
rect metal3 [expr {$rfb_left - 0.35}] [expr {$arm_y - 0.35}] [expr {$in_x + 0.35}] [expr {$arm_y + 0.35}]
rect via2 [expr {$in_x - 0.1}] [expr {$arm_y - 0.1}] [expr {$in_x + 0.1}] [expr {$arm_y + 0.1}]

# RFB to OUT: Metal3 under the segments and up the right end, Metal4 over to RPD's head
set rail_y2 [expr {[lindex $rfb 1] - 0.3}]
set rail_y1 [expr {$rail_y2 - 0.7}]
set riser_x1 [expr {$rfb_right - 0.35}]
set riser_x2 [expr {$rfb_right + 0.35}]
rect via2 [expr {$rfb_left - 0.1}] [expr {[rfb_y 0] - 0.1}] [expr {$rfb_left + 0.1}] [expr {[rfb_y 0] + 0.1}]
rect metal3 [expr {$rfb_left - 0.35}] $rail_y1 [expr {$rfb_left + 0.35}] [expr {[rfb_y 0] + 0.35}]
rect metal3 [expr {$rfb_left - 0.35}] $rail_y1 $riser_x2 $rail_y2
rect metal3 $riser_x1 $rail_y1 $riser_x2 [expr {$rpd_y + 0.35}]
rect via3 [expr {$rfb_right - 0.1}] [expr {$rpd_y - 0.1}] [expr {$rfb_right + 0.1}] [expr {$rpd_y + 0.1}]
rect metal4 [lindex $out_column 0] [expr {$rpd_y - 0.35}] $riser_x2 [expr {$rpd_y + 0.35}]

# ports, the first four on the top edge
set label_y [expr {$edge_y - 0.5}]
port_label VOR 1 metal5 [lindex $vor_column 0] $label_y [lindex $vor_column 1] $edge_y
port_label IN 2 metal2 [lindex $in_column 0] $label_y [lindex $in_column 1] $edge_y
port_label N1 3 metal4 $n1_x1 $label_y $n1_x2 $edge_y
port_label OUT 4 metal4 [lindex $out_column 0] $label_y [lindex $out_column 1] $edge_y
port_label VSS 5 metal3 [ring_left $mn1] $vss_y1 [ring_right $mn2] $vss_y2

# strap sizes
report VSS metal3 along [ring_left $mn1] $vss_y1 [ring_right $mn2] $vss_y2
report N1 metal4 up $n1_x1 $n1_low $n1_x2 $edge_y
report OUT metal3 up $link_x1 $link_y1 $link_x2 $link_y2
report OUT metal4 along $link_x1 [expr {$arm_y - 0.5}] $width $link_y2
report OUT metal4 up [lindex $out_column 0] [expr {$rpd_y - 0.35}] [lindex $out_column 1] $edge_y
report VOR metal5 up [lindex $vor_column 0] [expr {$rpu_y - 0.35}] [lindex $vor_column 1] $edge_y

write_cell norquad_driver_nmos
quit -noprompt
