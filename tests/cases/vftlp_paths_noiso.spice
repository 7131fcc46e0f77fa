* bench: vftlp_paths
* Must fail: a macro without its isolated p-well (no isolbox) leaves the solver knees with
* no model to change, which is an error, not a run without them.
* expect: fails
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 300p 5.0 1n 3.0 8n 3.0)
vs1 VSS1 VSS2 0.5
vd2 VDD2 VSS2 pwl(0 0 2n 4.0 8n 3.5)
.ends norquad
