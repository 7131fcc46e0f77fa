* bench: latch
* Known answer in the other order: the reference lets go last and holds the highest late hump.
* Both copies' M11 and M21 sources sit 0.2 V up, so their gate-source voltage is G1 - 0.2 V:
* the reference's G1 falls from 3 V at 1.5 us to 0.3 V at 1.8 us and crosses 1.2 V at 1.7 us.
* The reference's G2 has a 0.18 V hump at 19.4 us, the zapped copy's G2 one of 0.1 V at 19 us.
* The zapped copy draws 2.1 A at most and settles at 40 nA, the reference at 60 nA.
* expect: tgates_ns 1700
* expect: gate_end_v 0.18
* expect: excess_na -20
* expect: standby_na 60
* expect: ipeak_a 2.1
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP). The
* node zap charges while VDD1 is above 1 V in the first 90 ns, which only the zapped copy's
* VDD1 is, and each gate and the supply current follow that copy's waveform (currents in A
* as volts on ia and ib).
.subckt norquad VDD1 VSS1 VDD2 VSS2
bz VSS1 zap i=10m*(v(VDD1,VSS1) > 1)*(time < 90e-9)
cz zap VSS1 1n
vg1a g1a VSS1 pwl(0 0 10n 2.5 700n 2.5 800n 0)
vg2a g2a VSS1 pwl(0 0 10n 2.5 900n 2.5 1000n 0 18.5u 0 19u 0.1 19.5u 0)
via ia VSS1 pwl(0 0 100n 0 110n 1.5 300n 2.1 1.0u 1.0 1.1u 40n)
vg1b g1b VSS1 pwl(0 0 100n 0 110n 3 1500n 3 1800n 0.3)
vg2b g2b VSS1 pwl(0 0 100n 0 110n 2 1000n 2 1100n 0 18.5u 0 19.4u 0.18 19.6u 0)
vib ib VSS1 pwl(0 0 100n 0 110n 1.0 1.7u 1.0 1.8u 60n)
bg1 g1 VSS1 v=v(zap,VSS1) > 0.04 ? v(g1a,VSS1) : v(g1b,VSS1)
bg2 g2 VSS2 v=v(zap,VSS1) > 0.04 ? v(g2a,VSS1) : v(g2b,VSS1)
bi VDD1 VSS1 i=v(zap,VSS1) > 0.04 ? v(ia,VSS1) : v(ib,VSS1)
vs11 s11 VSS1 0.2
vs21 s21 VSS1 0.2
vs12 s12 VSS2 0
vs22 s22 VSS2 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
