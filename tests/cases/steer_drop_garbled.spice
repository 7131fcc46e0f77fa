* bench: steer_drop
* cells: norquad_steer norquad_detector norquad_driver_nmos norquad_driver_pmos norquad_bigfet
* A garbled input: the steering pair's stand-in lost its VSS1 port. The bench must fail, not
* print a figure.
* expect: fails
* expect: vor_drop_v 0
* Stand-ins for the five cells: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_steer VDD1 VDD2 VOR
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
