* bench: ramp_time
* Known answer, VDD1 the larger: 10 nF on VDD1 draws 36 mA on a 1 us ramp to 3.6 V and 12 mA
* on a 3 us one, plus 1 uA in 3.6 Mohm, which is also the settle current; 4 nF and 1.2 Mohm on
* VDD2 give 14.4 mA, 4.8 mA and 3 uA. Both together draw the sum. G1 follows 5 % of VDD1 and
* G2 3 % of VDD2; S21 and S12 sit 50 mV below their grounds, so the highest gate is G1-S21
* wherever VDD1 ramps and G2-S12 where VDD2 ramps alone.
* expect: vdd1_1us_peak_ma 36.001
* expect: vdd2_1us_peak_ma 14.403
* expect: both_1us_peak_ma 50.404
* expect: vdd1_3us_peak_ma 12.001
* expect: vdd2_3us_peak_ma 4.803
* expect: both_3us_peak_ma 16.804
* expect: vdd1_1us_settle_ua 1.0
* expect: vdd2_1us_settle_ua 3.0
* expect: both_1us_settle_ua 4.0
* expect: vdd1_3us_settle_ua 1.0
* expect: vdd2_3us_settle_ua 3.0
* expect: both_3us_settle_ua 4.0
* expect: vdd1_1us_gate_v 0.23
* expect: vdd2_1us_gate_v 0.158
* expect: both_1us_gate_v 0.23
* expect: vdd1_3us_gate_v 0.23
* expect: vdd2_3us_gate_v 0.158
* expect: both_3us_gate_v 0.23
* expect: vdd1_10us_peak_ma 3.601
* expect: both_100us_peak_ma 0.508
* Stand-in for the clamp: ideal elements with known currents (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
c1 VDD1 VSS1 10n
r1 VDD1 VSS1 3.6meg
c2 VDD2 VSS2 4n
r2 VDD2 VSS2 1.2meg
bg1 g1 VSS1 v=0.05*v(VDD1,VSS1)
bg2 g2 VSS2 v=0.03*v(VDD2,VSS2)
vs11 s11 VSS1 0
vs21 s21 VSS1 -0.05
vs12 s12 VSS2 -0.05
vs22 s22 VSS2 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
