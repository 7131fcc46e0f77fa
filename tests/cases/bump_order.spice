* bench: bump
* Known answer, VDD2 fires lower: as bump_known with the supplies swapped, VDD1 through G1 at
* 6.3 V (a 2.7 V bump) and VDD2 through G2 at 6.05 V (2.45 V). The bisection ends on
* 2.71484 V and 2.46875 V.
* expect: vdd1_1ns_fire_v 2.71484 0.005
* expect: vdd1_5ns_fire_v 2.71484 0.005
* expect: vdd1_10ns_fire_v 2.71484 0.005
* expect: vdd2_1ns_fire_v 2.46875 0.005
* expect: vdd2_5ns_fire_v 2.46875 0.005
* expect: vdd2_10ns_fire_v 2.46875 0.005
* expect: vdd1_5ns_pin_v 6.31484 0.002
* expect: vdd2_5ns_pin_v 6.06875 0.002
* expect: vdd1_5ns_release_ns 105.027 0.002
* expect: vdd2_5ns_release_ns 105.038 0.002
* Stand-in for the clamp: ideal elements with known gate voltages (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
r1 VDD1 VSS1 1meg
r2 VDD2 VSS2 1meg
vs11 s11 VSS1 0.3
vs21 s21 VSS1 0.3
vs12 s12 VSS2 0.5
vs22 s22 VSS2 0.5
bg1 g1 s11 v=max(v(VDD1,VSS1) - 5.3, 0)
bg2 g2 s12 v=max(v(VDD2,VSS2) - 5.05, 0)
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
