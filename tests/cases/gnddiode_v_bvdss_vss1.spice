* bench: gnddiode_v
* cells: norquad_gnddiode_vss1 norquad_gnddiode_vss2
* The other leaf past BVDSS: norquad_gnddiode_vss1 rises 0.2 V/ns and passes 5.3 V at
* 26.5 ns, where the run stops; norquad_gnddiode_vss2 gives its 2.4 V from the run so far.
* expect: t_bvdss_ns 26.5
* expect: vss1_v 5.3
* expect: vss2_v 2.4
* Stand-ins for the two leaves: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_gnddiode_vss1 VSS1 VSS2
vd dint VSS1 pwl(0 0 50n 10)
rd VSS2 dint 1m
.ends norquad_gnddiode_vss1
.subckt norquad_gnddiode_vss2 VSS1 VSS2
vd dint VSS2 pwl(0 0 20n 2.4 120n 2.4)
rd VSS1 dint 1m
.ends norquad_gnddiode_vss2
