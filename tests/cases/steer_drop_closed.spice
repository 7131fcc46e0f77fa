* bench: steer_drop
* cells: norquad_steer norquad_detector norquad_driver_nmos norquad_driver_pmos norquad_bigfet norquad_gnddiode_vss1 norquad_gnddiode_vss2
* VDD1 held at 0.5 V, under the 0.65 V threshold: the window never opens, so the bench must
* fail rather than judge an empty window.
* expect: fails
* expect: vor_drop_v 0
* Stand-ins for the seven cells: ideal sources with known waveforms (a test case, not the IP).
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
* the ground diodes as low resistances, so VSS1 stays at VSS2 and the BigFETs' VDD1 is the stated one
.subckt norquad_gnddiode_vss1 VSS1 VSS2
rgd VSS1 VSS2 1m
.ends norquad_gnddiode_vss1
.subckt norquad_gnddiode_vss2 VSS1 VSS2
rgd VSS1 VSS2 1m
.ends norquad_gnddiode_vss2
