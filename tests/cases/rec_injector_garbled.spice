* bench: rec_injector
* A garbled input: the stand-in's ground diodes have no VSS1 strap. The bench must fail, not
* print a figure.
* expect: fails
* expect: inject_a 0
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 300p 5.0 1n 3.0 8n 3.0)
vs1 VSS1 VSS2 pwl(0 0 250p 1.3 1n 0.5 8n 0.5)
vd2 VDD2 VSS2 0
xgd1 VSS1 VSS2 norquad_gnddiode_1
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
.subckt norquad_gnddiode_1 VSS1 VSS2
rleaf VSS1 VSS2 2
.ends norquad_gnddiode_1
