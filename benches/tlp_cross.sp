* tlp_cross: 1 A, 100 ns stress with a 10 ns rise, VDD1 zapped, VSS2 grounded, all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.include interface.spice
.include stress.spice
.option method=gear reltol=1e-4

xdut vdd1 vss1 vdd2 vss2 norquad
xrx vdd1 vss1 vdd2 vss2 tx_out rx_out norquad_rxfix

* 1 A: 50 ohm x 1 A + the 5.0 V row limit = 55 V open circuit, into VDD1
xz vdd1 0 zap_tlp amp=55
* VSS2 is the grounded pin; the floating ground VSS1 goes to it, VDD2 to its own ground
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
set num_threads=1
save v(xz.src) v(vdd1) v(vss1) v(vdd2) v(vss2) v(tx_out) v(rx_out) v(xdut.vor) v(xdut.trig)
+ v(xdut.g1) v(xdut.g2) v(xdut.s11) v(xdut.s21) v(xdut.s12) v(xdut.s22) v(xdut.vdd1b) v(xdut.vdd2b)
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* A clamp that lets VDD1 pass BVDSS (5.3 V at least, kit process specification) has failed:
* no model here carries breakdown, and past it the kit's models stall the solver. The run
* stops there, and every figure is then taken over the run so far, where it fails its row.
stop when v(vdd1) > 5.3
* every rail and inner node starts at 0 V
tran 10p 120n uic
let tend = time[length(time) - 1]
let w0 = 20e-9
let w1 = 100e-9
let wa = 112.5e-9
let wb = 120e-9
if tend < 119.9e-9
  let w0 = 0
  let w1 = tend
  let wa = tend
  let wb = tend
  let t_bvdss_ns = tend * 1e9
  print t_bvdss_ns
end
let vcl = v(vdd1) - v(vss2)
meas tran vclamp_v max vcl from=$&w0 to=$&w1
let idut = (v(xz.src) - v(vdd1)) / 50
meas tran idut_a min idut from=$&w0 to=$&w1
* receiver in the VDD2 domain: NMOS gate-source and PMOS source-gate, whichever is higher
let rxn = v(tx_out) - v(vss2)
let rxp = v(vdd2) - v(tx_out)
meas tran rxn_pk max rxn from=0 to=$&wb
meas tran rxp_pk max rxp from=0 to=$&wb
* the fixture's driver must follow VDD1 from the edge on (its input sits on VSS1): wherever
* its PMOS has 1.5 V of gate drive, its output stays within 0.25 V of VDD1
let txon = (v(vdd1) - v(vss1)) gt 1.5
let txlag = txon * (v(vdd1) - v(tx_out))
meas tran tx_lag_v max txlag from=0 to=$&w1
* gate-source voltage of each BigFET at its own terminals
let vgs11 = v(xdut.g1) - v(xdut.s11)
let vgs21 = v(xdut.g1) - v(xdut.s21)
let vgs12 = v(xdut.g2) - v(xdut.s12)
let vgs22 = v(xdut.g2) - v(xdut.s22)
meas tran vgs11_min min vgs11 from=$&w0 to=$&w1
meas tran vgs21_min min vgs21 from=$&w0 to=$&w1
meas tran vgs12_min min vgs12 from=$&w0 to=$&w1
meas tran vgs22_min min vgs22 from=$&w0 to=$&w1
* steering: how far VOR falls below the higher supply at its own bus
let drop = v(xdut.vdd1b) - v(xdut.vor)
meas tran vor_drop_v max drop from=0 to=$&wa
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
* (a run stopped at BVDSS has failed already; the fixture is judged on whole runs)
if tx_lag_v > 0.25 and tend > 119.9e-9
  echo "Error: the receiver fixture's driver fell more than 0.25 V behind VDD1"
end
print vclamp_v idut_a rx_vgs_v vgs_min_v vor_drop_v tx_lag_v
.endc
.end
