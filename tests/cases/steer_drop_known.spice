* bench: steer_drop
* cells: norquad_steer norquad_detector norquad_driver_nmos norquad_driver_pmos norquad_bigfet
* Known answer: VOR falls 0.42 V behind VDD1 at 1 ns, early in the edge, and 0.15 V after;
* VDD1 peaks at 2.9 V at 30 ns inside the 20-100 ns window, so the 55 V source carries
* (55 - 2.9) / 50 = 1.042 A. Before 20 ns it carries less, outside the window.
* expect: vor_drop_v 0.42
* expect: idut_a 1.042
* Stand-ins for the five cells: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_steer VDD1 VDD2 VOR VSS1
vdrop VDD1 VOR pwl(0 0 1n 0.42 3n 0.15 100n 0.15 112.5n 0 120n 0)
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
vd dint S pwl(0 0 12.5n 2.4 20n 2.4 30n 2.9 40n 2.2 100n 2.2 112.5n 0 120n 0)
rd D dint 1m
rg G S 1meg
.ends norquad_bigfet
