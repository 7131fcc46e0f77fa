* bench: letgo
* Known answer in the other order: the 1 A window peaks early (2.6 V at 20 ns), the rail after
* the hold peaks late (2.8 V at 200 ns, then 3.3 V at 900 ns). G2 lets go at 402 ns and
* re-fires once, at 801 ns.
* expect: ontime_ns 401
* expect: refires 1 0
* expect: vclamp_v 2.6
* expect: vrail_after_v 3.3
* expect: rise_over_v 0.7
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 10n 1.0 20n 2.6 60n 2.2 100n 2.2 200n 2.8 300n 2.2 900n 3.3 1.1u 0 1.5u 0)
vs1 VSS1 VSS2 0.5
vd2 VDD2 VSS2 0
vtr trig VSS2 1
vvor vor VSS2 2
vg1 g1 VSS2 2.0
vg2 g2 VSS2 pwl(0 0 3n 3 400n 3 403n 0 800n 0 803n 3 900n 3 903n 0)
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
