* bench: vftlp_cross
* Known answer in the other order: G1 reaches 1 V at 100 ps, G2 at 200 ps.
* expect: t_gate_ps 200
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 300p 5.0 1n 2.5 8n 2.5)
vs1 VSS1 VSS2 0
bb1 vdd1b VSS2 v=v(VDD1,VSS2)
bvor vor VSS2 v=v(VDD1,VSS2)-0.4
vg1 g1 VSS2 pwl(0 0 300p 3)
vg2 g2 VSS2 pwl(0 0 600p 3)
vs11 s11 VSS2 0
vs12 s12 VSS2 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
