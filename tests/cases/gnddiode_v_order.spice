* bench: gnddiode_v
* cells: norquad_gnddiode_vss1 norquad_gnddiode_vss2
* Known answer in the other order: norquad_gnddiode_vss1 peaks at 2.8 V at 25 ns and spikes
* to 4.2 V at 106 ns, after the 20-100 ns window; norquad_gnddiode_vss2 spikes to 4.4 V at
* 10 ns, before it, and peaks at 2.6 V at 90 ns. Currents (55 - 2.8) / 50 = 1.044 A and
* (55 - 2.6) / 50 = 1.048 A.
* expect: vss1_v 2.8
* expect: vss2_v 2.6
* expect: vss1_a 1.044 0.001
* expect: vss2_a 1.048 0.001
* Stand-ins for the two leaves: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_gnddiode_vss1 VSS1 VSS2
vd dint VSS1 pwl(0 0 10n 1.0 25n 2.8 60n 2.4 100n 2.5 106n 4.2 112.5n 0 120n 0)
rd VSS2 dint 1m
.ends norquad_gnddiode_vss1
.subckt norquad_gnddiode_vss2 VSS1 VSS2
vd dint VSS2 pwl(0 0 10n 4.4 20n 2.3 90n 2.6 100n 2.5 112.5n 0 120n 0)
rd VSS1 dint 1m
.ends norquad_gnddiode_vss2
