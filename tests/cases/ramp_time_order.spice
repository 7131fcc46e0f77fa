* bench: ramp_time
* Known answer in the other order: VDD2 the larger (10 nF, 3.6 Mohm) and VDD1 the smaller
* (4 nF, 1.2 Mohm); G1 follows 3 % of VDD1 and G2 5 % of VDD2, and S11 and S22 sit 50 mV below
* their grounds, so the highest gate is G2-S22 wherever VDD2 ramps and G1-S11 where VDD1 ramps
* alone.
* expect: vdd1_1us_peak_ma 14.403
* expect: vdd2_1us_peak_ma 36.001
* expect: both_1us_peak_ma 50.404
* expect: vdd1_3us_peak_ma 4.803
* expect: vdd2_3us_peak_ma 12.001
* expect: both_3us_peak_ma 16.804
* expect: vdd1_1us_settle_ua 3.0
* expect: vdd2_1us_settle_ua 1.0
* expect: both_1us_settle_ua 4.0
* expect: vdd1_3us_settle_ua 3.0
* expect: vdd2_3us_settle_ua 1.0
* expect: both_3us_settle_ua 4.0
* expect: vdd1_1us_gate_v 0.158
* expect: vdd2_1us_gate_v 0.23
* expect: both_1us_gate_v 0.23
* expect: vdd1_3us_gate_v 0.158
* expect: vdd2_3us_gate_v 0.23
* expect: both_3us_gate_v 0.23
* Stand-in for the clamp: ideal elements with known currents (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
c1 VDD1 VSS1 4n
r1 VDD1 VSS1 1.2meg
c2 VDD2 VSS2 10n
r2 VDD2 VSS2 3.6meg
bg1 g1 VSS1 v=0.03*v(VDD1,VSS1)
bg2 g2 VSS2 v=0.05*v(VDD2,VSS2)
vs11 s11 VSS1 -0.05
vs21 s21 VSS1 0
vs12 s12 VSS2 0
vs22 s22 VSS2 -0.05
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
