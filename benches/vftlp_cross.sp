* vftlp_cross: 1 A pulse of 5 ns width and 200 ps rise, VDD1 zapped, VSS2 grounded, all unpowered
.include ../cells/norquad.spice
.option method=gear reltol=1e-4

xdut vdd1 vss1 vdd2 vss2 norquad

* Stress: 50 ohm x 1 A + the 6.0 V row limit = 56 V open circuit behind 50 ohm;
* 0 to full in 250 ps (200 ps from 10 to 90 %), 5 ns wide at half height.
vz src 0 pwl(0 0 250p 56 5n 56 5.25n 0)
rz src vdd1 50
* VSS2 is the grounded pin; the floating ground VSS1 goes to it, VDD2 to its own ground
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
set num_threads=1
save v(src) v(vdd1) v(vss1) v(vdd2) v(vss2) v(xdut.vor) v(xdut.vdd1b)
+ v(xdut.g1) v(xdut.g2) v(xdut.s11) v(xdut.s12)
* the isolbox's capacitance-only junction diodes stall the solver where the substrate
* passes a quarter volt above the n-well; a lower knee for the depletion charge's linear
* extension (fc, no DC effect) lets it through
altermod xdut.xiso.xdnwpsub:doutcapcorner_mod fc=0.3
* every rail and inner node starts at 0 V
tran 1p 8n uic
let vcl = v(vdd1) - v(vss2)
meas tran vpeak_v max vcl from=0 to=8n
let idut = (v(src) - v(vdd1)) / 50
meas tran idut_a min idut from=1n to=5n
* gates to 2 V above their own BigFETs' sources, from the start of the edge
let vg1 = v(xdut.g1) - v(xdut.s11)
let vg2 = v(xdut.g2) - v(xdut.s12)
meas tran t_g1 when vg1=2 rise=1
meas tran t_g2 when vg2=2 rise=1
let drop = v(xdut.vdd1b) - v(xdut.vor)
meas tran vor_drop_v max drop from=0 to=5.25n
let t_gate_ps = t_g1 * 1e12
if t_g2 > t_g1
  let t_gate_ps = t_g2 * 1e12
end
print vpeak_v t_gate_ps vor_drop_v idut_a
.endc
.end
