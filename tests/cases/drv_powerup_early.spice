* bench: drv_powerup
* cells: norquad_steer norquad_detector norquad_bigfet
* replace: ../cells/norquad.spice => driver_spaced_standin.spice
* Known answer in the other order: OUT reaches 0.18 V at 4 us and only 0.10 V at 19.5 us. At
* 5 us (source at 1.8 V) a 3 mA pulse in each BigFET pulls the rail to 1.627 V and the other
* supply to -10.7 V (through the steering stand-in's 1 Mohm), so the supply gives 3.464 mA,
* above the 0.990 mA at the ramp's end.
* expect: gate_max_v 0.18
* expect: peak_ua 3464.23
* Stand-ins for the five cells: ideal elements with known waveforms (a test case, not the IP).
.subckt norquad_driver_nmos VOR IN N1 OUT VSS
vout OUT VSS pwl(0 0 3u 0 4u 0.18 5u 0 19u 0 19.5u 0.10 19.8u 0)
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
ip D S pwl(0 0 4.8u 0 5u 3m 5.2u 0)
rg G S 1meg
.ends norquad_bigfet
.subckt norquad_steer VDD1 VDD2 VOR VSS1
rst1 VDD1 VOR 10
rst2 VDD2 VOR 1meg
.ends norquad_steer
