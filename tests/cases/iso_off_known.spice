* bench: iso_off
* Known answer: with VDD1 up, 50 nA flows from VDD1 into VDD2; with VDD2 up, 200 nA from VDD2
* into VDD1. Into a rail held at 0 V that is the current out of its pin; into a rail open
* through 1 Mohm, 0.05 V and 0.2 V. The worse way round is VDD2 powered.
* expect: vdd2_off_na 50
* expect: vdd1_off_na 200
* expect: off_na 200
* expect: vdd2_open_v 0.05
* expect: open_v 0.2
* Stand-in for the clamp: switched current sources and rail capacitance (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
b12 VDD1 VDD2 i=(v(VDD1,VSS1) > 1.8 ? 50n : 0)
b21 VDD2 VDD1 i=(v(VDD2,VSS2) > 1.8 ? 200n : 0)
c1 VDD1 VSS1 10p
c2 VDD2 VSS2 10p
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
