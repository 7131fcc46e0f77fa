* bench: steer_drop
* cells: norquad_steer norquad_detector norquad_driver_nmos norquad_driver_pmos norquad_bigfet
* A clamp that never holds: VDD1 rises 0.2 V/ns and passes BVDSS (5.3 V) at 26.5 ns, where the
* run stops; the drop is taken over the run so far (0.35 V at 10 ns), not the 0.9 V at 60 ns.
* expect: t_bvdss_ns 26.5
* expect: vor_drop_v 0.35
* Stand-ins for the five cells: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_steer VDD1 VDD2 VOR VSS1
vdrop VDD1 VOR pwl(0 0 10n 0.35 20n 0.1 60n 0.9)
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
vd dint S pwl(0 0 50n 10)
rd D dint 1m
rg G S 1meg
.ends norquad_bigfet
