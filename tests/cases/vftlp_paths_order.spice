* bench: vftlp_paths
* Peaks in both orders: against VSS2, VDD1 peaks early (5.0 V at 300 ps) and again lower
* (4.0 V at 4 ns); VDD2 peaks low early (3.0 V at 300 ps) and higher late (4.5 V at 6 ns).
* Each path's figure is its own highest point, wherever it falls.
* expect: vpeak_p12_v 5.0
* expect: vpeak_p22_v 4.5
* expect: vpeak_p11_v 5.0
* expect: vpeak_p21_v 4.5
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 300p 5.0 1n 3.0 4n 4.0 5n 3.0 8n 3.0)
vs1 VSS1 VSS2 0
vd2 VDD2 VSS2 pwl(0 0 300p 3.0 1n 2.5 6n 4.5 7n 3.0 8n 3.0)
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
