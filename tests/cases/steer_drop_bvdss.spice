* bench: steer_drop
* cells: norquad_steer norquad_detector norquad_driver_nmos norquad_driver_pmos norquad_bigfet norquad_gnddiode_vss1 norquad_gnddiode_vss2
* A clamp that never holds: VDD1 sits at 4.0 V and from 2 ns rises 10 V/ns, so it passes
* BVDSS (5.3 V) at 2.13 ns, where the run stops; the drop is taken from the threshold
* (40.6 ps) over the run so far (0.35 V at 1 ns), not the 0.9 V at 20 ps or at 2.5 ns.
* expect: t_bvdss_ns 2.13
* expect: vor_drop_v 0.35
* Stand-ins for the seven cells: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_steer VDD1 VDD2 VOR VSS1
vdrop VDD1 VOR pwl(0 0 20p 0.9 30p 0.1 1n 0.35 1.5n 0.1 2.1n 0.1 2.5n 0.9)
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
vd dint S pwl(0 0 250p 4.0 2n 4.0 3n 14)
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
