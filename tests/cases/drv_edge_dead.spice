* bench: drv_edge
* cells: norquad_steer norquad_detector norquad_bigfet
* replace: ../cells/norquad.spice => driver_spaced_standin.spice
* A driver whose output never rises: the bench must fail, not print a delay.
* expect: fails
* expect: t_drv_ps 0
* Stand-ins for the five cells: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_driver_nmos VOR IN N1 OUT VSS
vout OUT VSS 0
vvor VOR VSS pwl(0 0 300p 4.6 1n 2.1 3n 2.1)
rn1 N1 VSS 1meg
.ends norquad_driver_nmos
.subckt norquad_driver_pmos VOR IN N1 OUT
rp N1 IN 1meg
.ends norquad_driver_pmos
.subckt norquad_detector VOR TRIG VSS1 VSS2
rtr TRIG VSS1 1k
.ends norquad_detector
.subckt norquad_bigfet D G S
vd dint S pwl(0 0 300p 5.0 1n 2.5 3n 2.5)
rd D dint 1m
rg G S 1meg
.ends norquad_bigfet
.subckt norquad_steer VDD1 VDD2 VOR VSS1
rst1 VDD1 VOR 10
rst2 VDD2 VOR 1meg
.ends norquad_steer
