* bench: drv_edge
* cells: norquad_steer norquad_detector norquad_bigfet
* replace: ../cells/norquad.spice => driver_spaced_standin.spice
* Known answer in the other order: the rail and the drop peak late (4.0 V and 0.6 V at 2 ns)
* after a lower first peak (3.0 V and 0.1 V at 300 ps); OUT passes 2 V at 400 ps.
* expect: t_drv_ps 400
* expect: vpeak_v 4.0
* expect: vor_drop_v 0.6
* Stand-ins for the five cells: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_driver_nmos VOR IN N1 OUT VSS
vout OUT VSS pwl(0 0 600p 3 3n 3)
vvor VOR VSS pwl(0 0 300p 2.9 1n 2.4 2n 3.4 3n 2.4)
rn1 N1 VSS 1meg
.ends norquad_driver_nmos
.subckt norquad_driver_pmos VOR IN N1 OUT
rp N1 IN 1meg
.ends norquad_driver_pmos
.subckt norquad_detector VOR TRIG VSS1 VSS2
rtr TRIG VSS1 1k
.ends norquad_detector
.subckt norquad_bigfet D G S
vd dint S pwl(0 0 300p 3.0 1n 2.5 2n 4.0 3n 2.5)
rd D dint 1m
rg G S 1meg
.ends norquad_bigfet
.subckt norquad_steer VDD1 VDD2 VOR VSS1
rst1 VDD1 VOR 10
rst2 VDD2 VOR 1meg
.ends norquad_steer
