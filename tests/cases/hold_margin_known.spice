* bench: hold_margin
* cells: norquad_driver_nmos norquad_detector
* replace: ../cells/norquad.spice => driver_spaced_standin.spice
* Known answer at VOR = 3.6 V: N1 falls through VOR / 2 at IN = 1.7 V and OUT rises through
* VOR / 2 at IN = 1.5 V; R1 || R2 = 133.3 kohm against the two 400 kohm holds on VOR puts
* TRIG at 0.4 VOR = 1.44 V, so the margin is 1.5 - 1.44 = 0.06 V.
* expect: trip_v 1.7
* expect: release_v 1.5
* expect: floor_v 1.44
* expect: margin_v 0.06
* expect: release_k 0.416667
* expect: floor_k 0.4
* Stand-ins for the cells: ideal elements with known curves (a test case, not the IP).
.subckt norquad_driver_nmos VOR IN N1 OUT VSS
bn N1 VSS v = max(0, min(v(VOR,VSS), v(VOR,VSS) / 2 - 10 * (v(IN,VSS) - 1.7)))
rfb OUT IN 400k
.ends norquad_driver_nmos
.subckt norquad_driver_pmos VOR IN N1 OUT
bo OUT 0 v = max(0, min(v(VOR), v(VOR) / 2 + 10 * (v(IN) - 1.5)))
.ends norquad_driver_pmos
.subckt norquad_detector VOR TRIG VSS1 VSS2
r1 TRIG VSS1 266.667k
r2 TRIG VSS2 266.667k
.ends norquad_detector
