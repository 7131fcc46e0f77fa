* bench: drv_powerup
* cells: norquad_steer norquad_detector norquad_bigfet
* replace: ../cells/norquad.spice => driver_spaced_standin.spice
* Known answer: OUT rises to 0.15 V at 6 us, during the ramp, and falls back. Each BigFET is
* 3.6 kohm from drain to source; the rail's own is 3.6 kohm to ground, and the steering
* stand-in (10 ohm to VOR, 1 Mohm on to the other supply, whose BigFET and 1 Mohm hold it near
* 0 V) adds 3.5 uA, so the 3.6 V ramp ends with 989.8 uA from the supply, and VOR follows the
* rail up.
* expect: gate_max_v 0.15
* expect: peak_ua 989.79
* Stand-ins for the five cells: ideal elements with known waveforms (a test case, not the IP).
.subckt norquad_driver_nmos VOR IN N1 OUT VSS
vout OUT VSS pwl(0 0 5u 0 6u 0.15 7u 0)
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
rg G S 1meg
.ends norquad_bigfet
.subckt norquad_steer VDD1 VDD2 VOR VSS1
rst1 VDD1 VOR 10
rst2 VDD2 VOR 1meg
.ends norquad_steer
