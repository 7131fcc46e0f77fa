* bench: letgo
* A clamp that never fires: G2 stays at 0 V. The bench must fail, not print an on-time.
* expect: fails
* expect: ontime_ns 0
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 10n 4.0 20n 2.0 100n 2.0 300n 3.5 1.1u 0 1.5u 0)
vs1 VSS1 VSS2 0.5
vd2 VDD2 VSS2 0
vtr trig VSS2 1
vvor vor VSS2 2
vg1 g1 VSS2 0
vg2 g2 VSS2 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
