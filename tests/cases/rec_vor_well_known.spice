* bench: rec_vor_well
* Known answer: VDD1 peaks at 5.0 V over VSS2 at 300 ps and VOR follows 0.4 V below the
* supply bus, whatever the well diodes draw from it.
* expect: vpeak_v 5.0
* expect: vor_drop_v 0.4
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 300p 5.0 1n 3.0 8n 3.0)
vs1 VSS1 VSS2 0
vd2 VDD2 VSS2 0
bb1 vdd1b VSS2 v=v(VDD1,VSS2)
bvor vor VSS2 v=v(VDD1,VSS2)-0.4
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
