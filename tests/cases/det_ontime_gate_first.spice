* bench: det_ontime
* Known answer in the other order: G2 falls below 1 V at 106.67 ns, before TRIG meets half
* of VOR (143.84 ns): the on-time is the gate's.
* expect: ontime_ns 106.67
* expect: tau_ns 500
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 2.0
vs1 VSS1 VSS2 0
vb1 vss1b VSS2 0
vb2 vss2b VSS2 0
vvor vor VSS2 3
btr trig VSS2 v=0.5*(v(vss1b)+v(vss2b))+2*exp(-time/500n)
vg1 g1 VSS2 pwl(0 0 20n 3 50n 3 60n 0)
vg2 g2 VSS2 pwl(0 0 20n 3 100n 3 110n 0)
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
