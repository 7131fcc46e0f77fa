* bench: fire
* Known answer, smallest on the last BigFET (M22) of the copies zapped on VDD2: M22's source
* sits 1 V up while VDD2 is above 1 V, so its gate-source voltage is 1.5 V there; every other
* BigFET has 2.0 or 2.5 V.
* expect: vgs_min_v 1.5
* Stand-in for the clamp: 2 ohm from each supply to its ground, 1 ohm between the grounds,
* ideal gate and source nets (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
rl1 VDD1 VSS1 2
rl2 VDD2 VSS2 2
rgg VSS1 VSS2 1
vg1 g1 VSS1 2.0
vg2 g2 VSS2 2.5
vs11 s11 VSS1 0
vs21 s21 VSS1 0
vs12 s12 VSS2 0
bs22 s22 VSS2 v=v(VDD2,VSS2) > 1 ? 1.0 : 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
