* bench: steer_drop
* cells: norquad_steer norquad_detector norquad_driver_nmos norquad_driver_pmos norquad_bigfet norquad_gnddiode_vss1 norquad_gnddiode_vss2
* Known answer in the other order: VDD1 rises to 4.0 V in 250 ps (threshold at 40.6 ps).
* VOR's drop is 0.2 V early (60 ps) and 0.48 V late (3 ns); a 0.9 V drop at 5.6 ns, after
* the pulse's end at 5.25 ns, must not count. VDD1 is 4.0 V early and 4.6 V late (4.5 ns) in
* the 1-5 ns window, so the source carries (56 - 4.6) / 50 = 1.028 A.
* expect: vor_drop_v 0.48
* expect: t_open_ps 40.625
* expect: idut_a 1.028 0.004
* Stand-ins for the seven cells: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_steer VDD1 VDD2 VOR VSS1
vdrop VDD1 VOR pwl(0 0 60p 0.2 70p 0.1 2.9n 0.1 3n 0.48 3.1n 0.1 5.25n 0.1 5.6n 0.9 6n 0.9)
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
vd dint S pwl(0 0 250p 4.0 4.4n 4.0 4.5n 4.6 4.6n 4.0 5n 4.0 5.25n 0 6n 0)
rd D dint 1m
rg G S 1meg
.ends norquad_bigfet
* the ground diodes as low resistances, so VSS1 stays at VSS2 and the BigFETs' VDD1 is the stated one
.subckt norquad_gnddiode_vss1 VSS1 VSS2
rgd VSS1 VSS2 1m
.ends norquad_gnddiode_vss1
.subckt norquad_gnddiode_vss2 VSS1 VSS2
rgd VSS1 VSS2 1m
.ends norquad_gnddiode_vss2
