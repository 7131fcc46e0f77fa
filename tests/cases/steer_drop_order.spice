* bench: steer_drop
* cells: norquad_steer norquad_detector norquad_driver_nmos norquad_driver_pmos norquad_bigfet
* Known answer in the other order: VOR's drop is 0.2 V early (1 ns) and 0.47 V late (90 ns);
* VDD1 peaks at 2.6 V early (30 ns) and 3.1 V late (90 ns), so the source carries
* (55 - 3.1) / 50 = 1.038 A. A 0.9 V drop at 116 ns, after the 112.5 ns window, must not count.
* expect: vor_drop_v 0.47
* expect: idut_a 1.038
* Stand-ins for the five cells: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_steer VDD1 VDD2 VOR VSS1
vdrop VDD1 VOR pwl(0 0 1n 0.2 3n 0.1 80n 0.1 90n 0.47 100n 0.1 112.5n 0.1 116n 0.9 120n 0.9)
.ends norquad_steer
.subckt norquad_detector VOR TRIG VSS1 VSS2
rtr TRIG VSS1 1k
.ends norquad_detector
.subckt norquad_driver_nmos VOR IN N1 OUT VSS
rout OUT VSS 1k
.ends norquad_driver_nmos
.subckt norquad_driver_pmos VOR IN N1 OUT
rn1 N1 OUT 1meg
.ends norquad_driver_pmos
.subckt norquad_bigfet D G S
vd dint S pwl(0 0 12.5n 2.4 20n 2.4 30n 2.6 40n 2.2 85n 2.2 90n 3.1 95n 2.2 100n 2.2 112.5n 0 120n 0)
rd D dint 1m
rg G S 1meg
.ends norquad_bigfet
