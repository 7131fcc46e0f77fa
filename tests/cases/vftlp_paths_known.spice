* bench: vftlp_paths
* Known answer for every copy. Against VSS2, VDD1 peaks at 5.0 V at 300 ps and settles at
* 3.0 V, VSS1 sits at 0.5 V, and VDD2 peaks at 4.0 V at 2 ns and falls to 3.5 V by 8 ns. Each
* copy grounds one pin, so VDD1-VSS1 peaks at 4.5 V, VDD2-VSS1 at 3.5 V and VSS1-VSS2 at
* 0.5 V; the current is (56 V - the zapped pin's highest voltage from 1 to 5 ns) / 50 ohm.
* expect: vpeak_p11_v 4.5
* expect: vpeak_p12_v 5.0
* expect: vpeak_p22_v 4.0
* expect: vpeak_p21_v 3.5
* expect: vpeak_pgg_v 0.5
* expect: idut_p11_a 1.07
* expect: idut_p12_a 1.06
* expect: idut_p22_a 1.04
* expect: idut_p21_a 1.05
* expect: idut_pgg_a 1.11
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 300p 5.0 1n 3.0 8n 3.0)
vs1 VSS1 VSS2 0.5
vd2 VDD2 VSS2 pwl(0 0 2n 4.0 8n 3.5)
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
