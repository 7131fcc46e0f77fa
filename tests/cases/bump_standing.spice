* bench: bump
* A clamp whose gates are up before any bump: G2 stands 0.6 V over M12's source at 3.6 V,
* as after a failed operating point, so the deck must stop without a figure.
* expect: fails
* Stand-in for the clamp: ideal elements with known gate voltages (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
r1 VDD1 VSS1 1meg
r2 VDD2 VSS2 1meg
vs11 s11 VSS1 0
vs21 s21 VSS1 0
vs12 s12 VSS2 0
vs22 s22 VSS2 0
vg1 g1 s11 0
bg2 g2 s12 v=max(v(VDD1,VSS1) - 3.0, 0)
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
