* bench: bump
* A clamp fired from VDD1 that never lets go: as bump_known, but once VDD1 has passed 6.05 V
* the node hold charges and G2 stays 2 V above its sources to the end. The VDD1 searches
* still end on 2.46875 V; the long runs read no let-go and the whole run after the bump's
* start (2 T + 100 ns + 10 us) as the release. VDD2 lets go as before.
* expect: vdd1_1ns_fire_v 2.46875 0.005
* expect: vdd1_1ns_letgo 0
* expect: vdd1_5ns_letgo 0
* expect: vdd1_10ns_letgo 0
* expect: vdd1_1ns_release_ns 10102 0.001
* expect: vdd1_10ns_release_ns 10120 0.001
* expect: vdd2_1ns_fire_v 2.71484 0.005
* expect: vdd2_1ns_letgo 1
* expect: vdd2_1ns_release_ns 101.005 0.002
* Stand-in for the clamp: ideal elements with known gate voltages (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
r1 VDD1 VSS1 1meg
r2 VDD2 VSS2 1meg
bh VSS1 hold i=10m*(v(VDD1,VSS1) > 6.05)
ch hold VSS1 1n
rh hold VSS1 1e12
vs11 s11 VSS1 0.3
vs21 s21 VSS1 0.3
vs12 s12 VSS2 0.5
vs22 s22 VSS2 0.5
bg1 g1 s11 v=max(v(VDD2,VSS2) - 5.3, 0)
bg2 g2 s12 v=v(hold,VSS1) > 0.04 ? 2 : max(v(VDD1,VSS1) - 5.05, 0)
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
