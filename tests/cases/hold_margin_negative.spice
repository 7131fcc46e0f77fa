* bench: hold_margin
* cells: norquad_driver_nmos norquad_detector
* replace: ../cells/norquad.spice => driver_spaced_standin.spice
* Known answer with the floor above the release, which must read as a negative margin: R1 =
* R2 = 400 kohm against the two 400 kohm holds put TRIG at VOR / 2 = 1.8 V, over the 1.5 V
* release, so the margin is -0.3 V.
* expect: release_v 1.5
* expect: floor_v 1.8
* expect: margin_v -0.3
* Stand-ins for the cells: ideal elements with known curves (a test case, not the IP).
.subckt norquad_driver_nmos VOR IN N1 OUT VSS
bn N1 VSS v = max(0, min(v(VOR,VSS), v(VOR,VSS) / 2 - 10 * (v(IN,VSS) - 1.7)))
rfb OUT IN 400k
.ends norquad_driver_nmos
.subckt norquad_driver_pmos VOR IN N1 OUT
bo OUT 0 v = max(0, min(v(VOR), v(VOR) / 2 + 10 * (v(IN) - 1.5)))
.ends norquad_driver_pmos
.subckt norquad_detector VOR TRIG VSS1 VSS2
r1 TRIG VSS1 400k
r2 TRIG VSS2 400k
.ends norquad_detector
