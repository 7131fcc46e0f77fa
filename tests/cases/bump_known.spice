* bench: bump
* Known answer, VDD1 fires lower: G2 sits 1 V above M12's and M22's sources when VDD1 is at
* 6.05 V (a 2.45 V bump), G1 1 V above M11's and M21's when VDD2 is at 6.3 V (2.7 V). The
* sources stand 0.5 V and 0.3 V above their grounds, so gates read against the ground fire
* early. The bisection from 0.5 and 5 V ends on 2.46875 V and 2.71484 V; each gate falls
* through 1 V on the bump's falling edge, at T + 100 ns + T (1 - threshold / bump) from the
* bump's start for an edge T.
* expect: vdd1_1ns_fire_v 2.46875 0.005
* expect: vdd1_5ns_fire_v 2.46875 0.005
* expect: vdd1_10ns_fire_v 2.46875 0.005
* expect: vdd2_1ns_fire_v 2.71484 0.005
* expect: vdd2_5ns_fire_v 2.71484 0.005
* expect: vdd2_10ns_fire_v 2.71484 0.005
* expect: vdd1_1ns_pin_v 6.06875 0.002
* expect: vdd2_10ns_pin_v 6.31484 0.002
* expect: vdd1_1ns_letgo 1
* expect: vdd2_10ns_letgo 1
* expect: vdd1_1ns_release_ns 101.008 0.002
* expect: vdd1_5ns_release_ns 105.038 0.002
* expect: vdd1_10ns_release_ns 110.076 0.002
* expect: vdd2_1ns_release_ns 101.005 0.002
* expect: vdd2_10ns_release_ns 110.055 0.002
* Stand-in for the clamp: ideal elements with known gate voltages (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
r1 VDD1 VSS1 1meg
r2 VDD2 VSS2 1meg
vs11 s11 VSS1 0.3
vs21 s21 VSS1 0.3
vs12 s12 VSS2 0.5
vs22 s22 VSS2 0.5
bg1 g1 s11 v=max(v(VDD2,VSS2) - 5.3, 0)
bg2 g2 s12 v=max(v(VDD1,VSS1) - 5.05, 0)
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
