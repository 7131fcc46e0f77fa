* bench: det_tau
* cells: norquad_detector norquad_driver_nmos norquad_driver_pmos norquad_bigfet
* Known answer in the other order: TRIG decays as 0.4 V exp(-t / 700 ns); OUT of drv1 peaks
* at 0.05 V and of drv2 at 0.15 V, so the higher is 0.15 V, still idle.
* expect: tau_ns 700
* expect: trig_peak_v 0.4
* expect: out_max_v 0.15
* Stand-ins for the detector, the driver halves and the BigFETs: ideal sources with known
* waveforms (a test case, not the IP). Each OUT is its driver's 1 kohm to ground, lifted by a
* current into the bench's own nodes g1 and g2.
.subckt norquad_detector VOR TRIG VSS1 VSS2
btr TRIG VSS1 v=0.4*exp(-time/700n)
rv VOR VSS1 1k
.ends norquad_detector
.subckt norquad_driver_nmos VOR IN N1 OUT VSS
rout OUT VSS 1k
.ends norquad_driver_nmos
.subckt norquad_driver_pmos VOR IN N1 OUT
rn1 N1 OUT 1meg
.ends norquad_driver_pmos
.subckt norquad_bigfet D G S
rg G S 1meg
.ends norquad_bigfet
ig1 0 g1 pwl(0 0 20n 0.05m 60n 0)
ig2 0 g2 pwl(0 0 20n 0.15m 60n 0)
