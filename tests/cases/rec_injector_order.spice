* bench: rec_injector
* Known answer in the other order: VSS1 rides higher late (0.9 V at 4 ns) than early (0.4 V
* at 250 ps), so the peak current, 0.9 / 2.031 = 0.4431 A, is the late one.
* expect: vss1_rise_v 0.9
* expect: inject_a 0.4431
* expect: inject_late_a 0.4431
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 300p 5.0 1n 3.0 8n 3.0)
vs1 vss1b VSS2 pwl(0 0 250p 0.4 1n 0.2 4n 0.9 8n 0.9)
rs1 VSS1 vss1b 1u
vd2 VDD2 VSS2 0
xgd1 vss1b VSS2 norquad_gnddiode_1
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
.subckt norquad_gnddiode_1 VSS1 VSS2
XRGS1 VSS1 gs1 Rparasitic R=0.031
rleaf gs1 VSS2 2
.ends norquad_gnddiode_1
