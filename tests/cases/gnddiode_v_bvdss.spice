* bench: gnddiode_v
* cells: norquad_gnddiode_vss1 norquad_gnddiode_vss2
* A leaf that never clamps: norquad_gnddiode_vss2 rises 0.2 V/ns and passes BVDSS (5.3 V) at
* 26.5 ns, where the run stops; both leaves' figures come from the run so far, so
* norquad_gnddiode_vss1 gives the 2.2 V it holds from 10 to 30 ns, not the 3.0 V of 60 ns.
* expect: t_bvdss_ns 26.5
* expect: vss2_v 5.3
* expect: vss1_v 2.2
* Stand-ins for the two leaves: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_gnddiode_vss1 VSS1 VSS2
vd dint VSS1 pwl(0 0 10n 2.2 30n 2.2 60n 3.0 120n 3.0)
rd VSS2 dint 1m
.ends norquad_gnddiode_vss1
.subckt norquad_gnddiode_vss2 VSS1 VSS2
vd dint VSS2 pwl(0 0 50n 10)
rd VSS1 dint 1m
.ends norquad_gnddiode_vss2
