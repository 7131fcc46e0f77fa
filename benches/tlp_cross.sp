* tlp_cross: 1 A, 100 ns stress with a 10 ns rise, VDD1 zapped, VSS2 grounded, all unpowered
.include ../cells/norquad.spice
.include interface.spice
.option method=gear reltol=1e-4

xdut vdd1 vss1 vdd2 vss2 norquad
xrx vdd1 vss1 vdd2 vss2 tx_out rx_out norquad_rxfix

* Stress: 50 ohm x 1 A + the 5.0 V row limit = 55 V open circuit behind 50 ohm;
* 0 to full in 12.5 ns (10 ns from 10 to 90 %), full until 100 ns, down in 12.5 ns.
vz src 0 pwl(0 0 12.5n 55 100n 55 112.5n 0)
rz src vdd1 50
* VSS2 is the grounded pin; the floating ground VSS1 goes to it, VDD2 to its own ground
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
set num_threads=1
save v(src) v(vdd1) v(vss1) v(vdd2) v(vss2) v(tx_out) v(rx_out) v(xdut.vor) v(xdut.trig)
+ v(xdut.g1) v(xdut.g2) v(xdut.s11) v(xdut.s21) v(xdut.s12) v(xdut.s22) v(xdut.vdd1b) v(xdut.vdd2b)
* the isolbox's capacitance-only junction diodes stall the solver where the substrate
* passes a quarter volt above the n-well; a lower knee for the depletion charge's linear
* extension (fc, no DC effect) lets it through
altermod xdut.xiso.xdnwpsub:doutcapcorner_mod fc=0.3
* every rail and inner node starts at 0 V
tran 10p 120n uic
let vcl = v(vdd1) - v(vss2)
meas tran vclamp_v max vcl from=20n to=100n
let idut = (v(src) - v(vdd1)) / 50
meas tran idut_a min idut from=20n to=100n
* receiver in the VDD2 domain: NMOS gate-source and PMOS source-gate, whichever is higher
let rxn = v(tx_out) - v(vss2)
let rxp = v(vdd2) - v(tx_out)
meas tran rxn_pk max rxn from=0 to=120n
meas tran rxp_pk max rxp from=0 to=120n
* the fixture's driver must follow VDD1 from the edge on (its input sits on VSS1): wherever
* its PMOS has 1.5 V of gate drive, its output stays within 0.25 V of VDD1
let txon = (v(vdd1) - v(vss1)) gt 1.5
let txlag = txon * (v(vdd1) - v(tx_out))
meas tran tx_lag_v max txlag from=0 to=100n
* gate-source voltage of each BigFET at its own terminals
let vgs11 = v(xdut.g1) - v(xdut.s11)
let vgs21 = v(xdut.g1) - v(xdut.s21)
let vgs12 = v(xdut.g2) - v(xdut.s12)
let vgs22 = v(xdut.g2) - v(xdut.s22)
meas tran vgs11_min min vgs11 from=20n to=100n
meas tran vgs21_min min vgs21 from=20n to=100n
meas tran vgs12_min min vgs12 from=20n to=100n
meas tran vgs22_min min vgs22 from=20n to=100n
* steering: how far VOR falls below the higher supply at its own bus
let drop = v(xdut.vdd1b) - v(xdut.vor)
meas tran vor_drop_v max drop from=0 to=112.5n
* the worse of two figures, from measures that must all exist
let rx_vgs_v = rxn_pk
if rxp_pk > rx_vgs_v
  let rx_vgs_v = rxp_pk
end
let vgs_min_v = vgs11_min
if vgs21_min < vgs_min_v
  let vgs_min_v = vgs21_min
end
if vgs12_min < vgs_min_v
  let vgs_min_v = vgs12_min
end
if vgs22_min < vgs_min_v
  let vgs_min_v = vgs22_min
end
if tx_lag_v > 0.25
  echo "Error: the receiver fixture's driver fell more than 0.25 V behind VDD1"
end
print vclamp_v idut_a rx_vgs_v vgs_min_v vor_drop_v tx_lag_v
.endc
.end
