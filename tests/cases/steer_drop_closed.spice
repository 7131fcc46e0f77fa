* bench: steer_drop
* cells: norquad_steer norquad_detector norquad_driver_nmos norquad_driver_pmos norquad_bigfet
* VDD1 held at 0.5 V, under the 0.65 V threshold: the window never opens, so the bench must
* fail rather than judge an empty window.
* expect: fails
* expect: vor_drop_v 0
* Stand-ins for the five cells: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_steer VDD1 VDD2 VOR VSS1
vdrop VDD1 VOR pwl(0 0 60p 0.3 5n 0.3 5.25n 0 6n 0)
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
vd dint S pwl(0 0 250p 0.5 5n 0.5 5.25n 0 6n 0)
rd D dint 1m
rg G S 1meg
.ends norquad_bigfet
