* bench: fire
* Known answer in the other order: smallest on the first BigFET (M11) of the copies zapped
* on VDD1, whose source sits 1 V up while VDD1 is above 1 V (1.0 V gate-source there).
* expect: vgs_min_v 1.0
* Stand-in for the clamp: 2 ohm from each supply to its ground, 1 ohm between the grounds,
* ideal gate and source nets (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
rl1 VDD1 VSS1 2
rl2 VDD2 VSS2 2
rgg VSS1 VSS2 1
vg1 g1 VSS1 2.0
vg2 g2 VSS2 2.5
bs11 s11 VSS1 v=v(VDD1,VSS1) > 1 ? 1.0 : 0
vs21 s21 VSS1 0
vs12 s12 VSS2 0
vs22 s22 VSS2 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
