* bench: ramp
* Known answer, worse domain VDD1 (copy xa): 10 nF on VDD1 draws 3.6 mA on a 3.6 V / 10 us
* ramp, plus 1 uA in 3.6 Mohm; a 2 uA current from 21 us decaying to 0 at 40 us is the
* settle excess; the gate nets follow 5 % of VDD1. VDD2 gets half of each, and 2 % gates.
* expect: peak_ma 3.601
* expect: settle_ua 2.0
* expect: gate_max_v 0.18
* Stand-in for the clamp: ideal elements with known currents (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
c1 VDD1 VSS1 10n
r1 VDD1 VSS1 3.6meg
i1 VDD1 VSS1 pwl(0 0 20.9u 0 21u 2u 40u 0)
c2 VDD2 VSS2 5n
r2 VDD2 VSS2 3.6meg
i2 VDD2 VSS2 pwl(0 0 20.9u 0 21u 0.5u 40u 0)
bg1 g1 VSS1 v=0.05*v(VDD1,VSS1)
bg2 g2 VSS2 v=0.02*v(VDD2,VSS2)
vs11 s11 VSS1 0
vs21 s21 VSS1 0
vs12 s12 VSS2 0
vs22 s22 VSS2 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
