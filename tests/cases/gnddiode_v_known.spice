* bench: gnddiode_v
* cells: norquad_gnddiode_vss1 norquad_gnddiode_vss2
* Known answer: norquad_gnddiode_vss1 spikes to 4.0 V at 10 ns, before the 20-100 ns window,
* and peaks at 2.7 V at 90 ns inside it; norquad_gnddiode_vss2 peaks at 2.9 V at 25 ns and
* spikes to 4.5 V at 106 ns, after the window. The 55 V sources then carry
* (55 - 2.7) / 50 = 1.046 A and (55 - 2.9) / 50 = 1.042 A.
* expect: vss1_v 2.7
* expect: vss2_v 2.9
* expect: vss1_a 1.046 0.001
* expect: vss2_a 1.042 0.001
* Stand-ins for the two leaves: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_gnddiode_vss1 VSS1 VSS2
vd dint VSS1 pwl(0 0 10n 4.0 20n 2.4 90n 2.7 100n 2.6 112.5n 0 120n 0)
rd VSS2 dint 1m
.ends norquad_gnddiode_vss1
.subckt norquad_gnddiode_vss2 VSS1 VSS2
vd dint VSS2 pwl(0 0 10n 1.0 25n 2.9 60n 2.4 100n 2.5 106n 4.5 112.5n 0 120n 0)
rd VSS1 dint 1m
.ends norquad_gnddiode_vss2
