* bench: latch
* A zap that never fires the clamp: the zapped copy's gates stay at 0 V until the supplies
* come up and then behave as the reference's. There is nothing to release, so the run fails.
* expect: fails
* expect: tgates_ns 0
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vg1 g1 VSS1 pwl(0 0 100n 0 110n 2.5 600n 2.5 700n 0)
vg2 g2 VSS2 pwl(0 0 100n 0 110n 2.5 600n 2.5 700n 0)
ii VDD1 VSS1 pwl(0 0 100n 0 110n 1.0 600n 1.0 700n 50n)
vs11 s11 VSS1 0
vs21 s21 VSS1 0
vs12 s12 VSS2 0
vs22 s22 VSS2 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
