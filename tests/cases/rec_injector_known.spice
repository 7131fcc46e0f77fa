* bench: rec_injector
* Known answer: VSS1 rides 1.3 V over VSS2 at 250 ps and 0.5 V from 1 ns on; the stand-in's
* VSS1 diode leaf is a 2 ohm resistor behind the 31 mohm strap, so it carries 1.3 / 2.031 =
* 0.6401 A at the peak and 0.5 / 2.031 = 0.2462 A at 4 ns.
* expect: vss1_rise_v 1.3
* expect: inject_a 0.6401
* expect: inject_late_a 0.2462
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 300p 5.0 1n 3.0 8n 3.0)
vs1 vss1b VSS2 pwl(0 0 250p 1.3 1n 0.5 8n 0.5)
rs1 VSS1 vss1b 1u
vd2 VDD2 VSS2 0
xgd1 vss1b VSS2 norquad_gnddiode_1
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
.subckt norquad_gnddiode_1 VSS1 VSS2
XRGS1 VSS1 gs1 Rparasitic R=0.031
rleaf gs1 VSS2 2
.ends norquad_gnddiode_1
