* bench: latch
* Known answer: the zapped copy lets G1 go at 850 ns and G2 at 1133.3 ns, after the reference
* (640 ns); G2 of the zapped copy has a 0.15 V hump at 19 us, the reference's G1 one of 0.12 V.
* The zapped copy draws 1.8 A at most and settles at 80 nA with a 100 nA hump at 19 us,
* the reference at 50 nA.
* expect: tgates_ns 1133.33
* expect: gate_end_v 0.15
* expect: excess_na 50
* expect: standby_na 50
* expect: ipeak_a 1.8
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP). The
* node zap charges while VDD1 is above 1 V in the first 90 ns, which only the zapped copy's
* VDD1 is, and each gate and the supply current follow that copy's waveform (currents in A
* as volts on ia and ib).
.subckt norquad VDD1 VSS1 VDD2 VSS2
bz VSS1 zap i=10m*(v(VDD1,VSS1) > 1)*(time < 90e-9)
cz zap VSS1 1n
vg1a g1a VSS1 pwl(0 0 10n 2 800n 2 900n 0)
vg2a g2a VSS1 pwl(0 0 10n 3 1000n 3 1200n 0 18.5u 0 19u 0.15 19.5u 0)
via ia VSS1 pwl(0 0 100n 0 110n 1.2 500n 1.8 1.2u 1.0 1.3u 80n 18.8u 80n 19u 100n 19.2u 80n)
vg1b g1b VSS1 pwl(0 0 100n 0 110n 2.5 600n 2.5 700n 0 18.5u 0 19.6u 0.12 19.8u 0)
vg2b g2b VSS1 pwl(0 0 100n 0 110n 2.5 500n 2.5 520n 0)
vib ib VSS1 pwl(0 0 100n 0 110n 1.0 600n 1.0 700n 50n)
bg1 g1 VSS1 v=v(zap,VSS1) > 0.04 ? v(g1a,VSS1) : v(g1b,VSS1)
bg2 g2 VSS2 v=v(zap,VSS1) > 0.04 ? v(g2a,VSS1) : v(g2b,VSS1)
bi VDD1 VSS1 i=v(zap,VSS1) > 0.04 ? v(ia,VSS1) : v(ib,VSS1)
vs11 s11 VSS1 0
vs21 s21 VSS1 0
vs12 s12 VSS2 0
vs22 s22 VSS2 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
