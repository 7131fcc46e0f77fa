* steer_drop: the steering pair under the 1 A, 200 ps edge into VDD1, loaded by its real next stage
* VOR feeds a norquad_detector and two drivers (their two halves each), and each drives one norquad_bigfet
* on VDD1 and one on VDD2, as in the clamp. Leaf cells and the kit's isolbox, no top netlist. The
* grounds are the cross zap's: VSS2 grounded, VSS1 floating on the ground diodes, so drv1's gates
* ride up with VSS1. Of the rails, only the straps that carry the gate charge and the ground
* diodes' own.
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

* the steering pair's straps, VOR's TopMetal1 to the drivers and drv2's joins across the
* isolation ring, as in cells/norquad.spice
XRSV1 vdd1 vdd1_s Rparasitic R=0.036
XRSV2 vdd2 vdd2_s Rparasitic R=0.032
XRSVO vor_s vor Rparasitic R=0.022
XRVC vor vor_t Rparasitic R=0.055
XRVD1 vor_t vor1 Rparasitic R=0.019
XRVD2 vor_t vor2 Rparasitic R=0.075
XRJIN trig in2p Rparasitic R=0.0147
XRJN1 n12 n12p Rparasitic R=0.0100
XRJOUT g2 g2p Rparasitic R=0.1190
XRJVOR vor2 vor2n Rparasitic R=0.0390

xdut  vdd1_s vdd2_s vor_s vss1 norquad_steer
xdet  vor trig vss1 0 norquad_detector
xdrv1n vor1 trig n11 g1 vss1 norquad_driver_nmos
xdrv1p vor1 trig n11 g1 norquad_driver_pmos
xdrv2n vor2n trig n12 g2 0 norquad_driver_nmos
xdrv2p vor2 in2p n12p g2p norquad_driver_pmos
xm11  vdd1 g1 vss1 norquad_bigfet
xm12  vdd1 g2 0 norquad_bigfet
* VDD2's own BigFETs hold MX1's gate down. With VDD2 on 1 Mohm alone, its coupling to VDD1
* and VOR (MX1's gate, its junctions in the VOR well) lifts it to 1.5 V, MX1 barely turns
* on and VOR falls 0.72 V behind VDD1 (extracted pair, tt).
xm21  vdd2 g1 vss1 norquad_bigfet
xm22  vdd2 g2 0 norquad_bigfet

* ground diodes and their straps, as norquad_gnddiode_1 and _2 in cells/norquad.spice
XRGS1 vss1 gs1 Rparasitic R=0.025
XRGD1 gd1 0 Rparasitic R=0.0063
xgd1  gs1 gd1 norquad_gnddiode_vss1
XRGD2 vss1 gd2 Rparasitic R=0.0063
XRGS2 gs2 0 Rparasitic R=0.025
xgd2  gd2 gs2 norquad_gnddiode_vss2

* 1 A: 50 ohm x 1 A + the 6.0 V cdm_peak limit = 56 V open circuit, into VDD1 (as vftlp_cross)
xz vdd1 0 zap_vf amp=56
* VSS2 is the grounded pin (node 0); VSS1 and the other supply go to it through 1 Mohm
rf1 vss1 0 1meg
rf2 vdd2 0 1meg

* VSS2's isolated p-well: iso p-well on VSS2, n-well ring and nBuLay on VDD2, substrate on
* VSS1, as the rectangle with the drawn nBuLay's area and edge (layout/norquad.tcl). The
* p-well's junction to the nBuLay, on the grounded VSS2, holds VDD2 down while VSS1 rides up.
xiso 0 vdd2 vss1 isolbox w=313.5u l=115.1u

.control
set num_threads=1
save v(xz.src) v(vdd1) v(vor) v(vss1)
* isolbox solver knees (isolbox.spice), on the deck's own instance
foreach knee $isolbox_knees
  altermod {$knee} fc=$isolbox_fc
end
* Past BVDSS (5.3 V at least, kit process specification) the clamp has failed and the
* models stall: the run stops there, and the figures come from the run so far.
stop when v(vdd1) > 5.3
* every node starts at 0 V
tran 1p 6n uic

* The window opens where VDD1 passes the cross pair's threshold: below it no device
* conducts and VOR trails VDD1 only through the straps' coupling. 0.65 V is the
* sg13_hv_pmos threshold at l = 0.4 um (0.1 uA x W/L, kit model at tt; 0.57 V ff, 0.70 V ss).
let vth_pmos = 0.65
meas tran t_open when v(vdd1)=$&vth_pmos rise=1
let tend = time[length(time) - 1]
let w1 = 5.25e-9
let i0 = 1e-9
let i1 = 5e-9
if tend < 5.99e-9
  let w1 = tend
  let i0 = 0
  let i1 = tend
  let t_bvdss_ns = tend * 1e9
  print t_bvdss_ns
end
let drop = v(vdd1) - v(vor)
meas tran vor_drop_v max drop from=$&t_open to=$&w1
let idut = (v(xz.src) - v(vdd1)) / 50
meas tran idut_a min idut from=$&i0 to=$&i1
let t_open_ps = t_open * 1e12
print vor_drop_v idut_a t_open_ps
.endc
.end
