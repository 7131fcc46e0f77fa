* vftlp_cross: 1 A pulse of 5 ns width and 250 ps rise (200 ps from 10 to 90 %), VDD1 zapped, VSS2 grounded, all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

xdut vdd1 vss1 vdd2 vss2 norquad

* 1 A: 50 ohm x 1 A + the 6.0 V row limit = 56 V open circuit, into VDD1
xz vdd1 0 zap_vf amp=56
* VSS2 is the grounded pin; the floating ground VSS1 goes to it, VDD2 to its own ground
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
set num_threads=1
save v(xz.src) v(vdd1) v(vss1) v(vdd2) v(vss2) v(xdut.vor) v(xdut.vdd1b)
+ v(xdut.g1) v(xdut.g2) v(xdut.s11) v(xdut.s12)
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* every rail and inner node starts at 0 V
tran 1p 8n uic
let vcl = v(vdd1) - v(vss2)
meas tran vpeak_v max vcl from=0 to=8n
let idut = (v(xz.src) - v(vdd1)) / 50
meas tran idut_a min idut from=1n to=5n
* gates to 1 V above their own BigFETs' sources (the fired level of the rows), from the
* start of the edge; at 1 A M11 settles near 1.5 V, so a 2 V mark is never met there
let vg1 = v(xdut.g1) - v(xdut.s11)
let vg2 = v(xdut.g2) - v(xdut.s12)
meas tran t_g1 when vg1=1 rise=1
meas tran t_g2 when vg2=1 rise=1
let drop = v(xdut.vdd1b) - v(xdut.vor)
meas tran vor_drop_v max drop from=0 to=5.25n
let t_gate_ps = t_g1 * 1e12
if t_g2 > t_g1
  let t_gate_ps = t_g2 * 1e12
end
print vpeak_v t_gate_ps vor_drop_v idut_a
* waveforms for the datasheet's plot (doc/plot_datasheet.py), in this run's own folder
wrdata vftlp_wave.txt vcl idut vg2
.endc
.end
