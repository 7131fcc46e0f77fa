* bench: standby
* Known answer: 36 Mohm on VDD1 and 12 Mohm on VDD2 at 3.6 V draw 100 nA and 300 nA.
* expect: leak_na 400
* Stand-in for the clamp: ideal resistors (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
r1 VDD1 VSS1 36meg
r2 VDD2 VSS2 12meg
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
