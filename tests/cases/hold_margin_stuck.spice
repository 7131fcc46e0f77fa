* bench: hold_margin
* cells: norquad_driver_nmos norquad_detector
* replace: ../cells/norquad.spice => driver_spaced_standin.spice
* Must fail: inverter 1's output never leaves VOR, so there is no trip to measure.
* expect: fails
* Stand-ins for the cells: ideal elements with known curves (a test case, not the IP).
.subckt norquad_driver_nmos VOR IN N1 OUT VSS
bn N1 VSS v = v(VOR,VSS)
rfb OUT IN 400k
.ends norquad_driver_nmos
.subckt norquad_driver_pmos VOR IN N1 OUT
bo OUT 0 v = max(0, min(v(VOR), v(VOR) / 2 + 10 * (v(IN) - 1.5)))
.ends norquad_driver_pmos
.subckt norquad_detector VOR TRIG VSS1 VSS2
r1 TRIG VSS1 266.667k
r2 TRIG VSS2 266.667k
.ends norquad_detector
