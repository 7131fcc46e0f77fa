* bench: ramp_time
* A garbled input: the stand-in has no gate net G2. The bench must fail, not print a figure.
* expect: fails
* expect: both_1us_gate_v 0
* expect: both_3us_peak_ma 0
* Stand-in for the clamp: ideal elements with known currents (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
c1 VDD1 VSS1 10n
r1 VDD1 VSS1 3.6meg
c2 VDD2 VSS2 4n
r2 VDD2 VSS2 1.2meg
bg1 g1 VSS1 v=0.05*v(VDD1,VSS1)
bg2 gate2 VSS2 v=0.03*v(VDD2,VSS2)
vs11 s11 VSS1 0
vs21 s21 VSS1 -0.05
vs12 s12 VSS2 0
vs22 s22 VSS2 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
