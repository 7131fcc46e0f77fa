* bench: drv_powerup
* cells: norquad_steer norquad_detector norquad_bigfet
* replace: ../cells/norquad.spice => driver_spaced_standin.spice
* Known answer with late peaks: OUT reaches 0.10 V at 4 us and 0.18 V at 19.5 us, 9.5 us past
* the ramp's end. The supply current ends the ramp at 0.990 mA, and at 19.2 us a further
* 1 mA pulse in each BigFET pulls the rail to 3.501 V and the other supply to -3.56 V, so
* the supply gives 1.980 mA.
* expect: gate_max_v 0.18
* expect: peak_ua 1979.57
* Stand-ins for the five cells: ideal elements with known waveforms (a test case, not the IP).
.subckt norquad_driver_nmos VOR IN N1 OUT VSS
vout OUT VSS pwl(0 0 3u 0 4u 0.10 5u 0 19u 0 19.5u 0.18 19.8u 0)
rn1 N1 VSS 1meg
.ends norquad_driver_nmos
.subckt norquad_driver_pmos VOR IN N1 OUT
rp N1 IN 1meg
.ends norquad_driver_pmos
.subckt norquad_detector VOR TRIG VSS1 VSS2
rtr TRIG VSS1 1k
.ends norquad_detector
.subckt norquad_bigfet D G S
rd D S 3.6k
ip D S pwl(0 0 19u 0 19.2u 1m 19.4u 0)
rg G S 1meg
.ends norquad_bigfet
.subckt norquad_steer VDD1 VDD2 VOR VSS1
rst1 VDD1 VOR 10
rst2 VDD2 VOR 1meg
.ends norquad_steer
