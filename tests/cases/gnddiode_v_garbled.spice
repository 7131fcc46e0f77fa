* bench: gnddiode_v
* cells: norquad_gnddiode_vss1 norquad_gnddiode_vss2
* A garbled input: the stand-in for norquad_gnddiode_vss2 lost its VSS1 port. The bench must
* fail, not print a figure.
* expect: fails
* expect: vss2_v 0
* Stand-ins for the two leaves: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_gnddiode_vss1 VSS1 VSS2
vd dint VSS1 pwl(0 0 10n 4.0 20n 2.4 90n 2.7 100n 2.6 112.5n 0 120n 0)
rd VSS2 dint 1m
.ends norquad_gnddiode_vss1
.subckt norquad_gnddiode_vss2 VSS2
vd VSS2 0 0
.ends norquad_gnddiode_vss2
