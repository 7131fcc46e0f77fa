* bench: drv_powerup
* cells: norquad_steer norquad_detector norquad_bigfet
* replace: ../cells/norquad.spice => driver_spaced_standin.spice
* A driver that lets the gates up: OUT rises to 1.5 V at 5 us and stays there, and the
* BigFETs (10 ohm each from drain to source) hold the rail near 0.33 V. The rail is down
* because the gates are up, so the run gives the figure, which fails the row by value.
* expect: gate_max_v 1.5
* Stand-ins for the five cells: ideal elements with known waveforms (a test case, not the IP).
.subckt norquad_driver_nmos VOR IN N1 OUT VSS
vout OUT VSS pwl(0 0 4u 0 5u 1.5 20u 1.5)
rn1 N1 VSS 1meg
.ends norquad_driver_nmos
.subckt norquad_driver_pmos VOR IN N1 OUT
rp N1 IN 1meg
.ends norquad_driver_pmos
.subckt norquad_detector VOR TRIG VSS1 VSS2
rtr TRIG VSS1 1k
.ends norquad_detector
.subckt norquad_bigfet D G S
rd D S 10
rg G S 1meg
.ends norquad_bigfet
.subckt norquad_steer VDD1 VDD2 VOR VSS1
rst1 VDD1 VOR 10
rst2 VDD2 VOR 1meg
.ends norquad_steer
