* bench: bump
* A clamp that never fires: every gate at its sources, so the 5 V bump on VDD1 leaves the
* gates at 0 V and the deck must stop without a figure.
* expect: fails
* Stand-in for the clamp: ideal elements (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
r1 VDD1 VSS1 1meg
r2 VDD2 VSS2 1meg
vs11 s11 VSS1 0
vs21 s21 VSS1 0
vs12 s12 VSS2 0
vs22 s22 VSS2 0
vg1 g1 s11 0
vg2 g2 s12 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
