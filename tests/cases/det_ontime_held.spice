* bench: det_ontime
* Known answer: as det_ontime_known, but G2 never falls below 1 V in the 2 us run, so its
* fall time is the run's end (2000 ns) and g2_held is 1; the on-time is TRIG's trip.
* expect: tau_ns 500
* expect: ontime_ns 143.84
* expect: g2off_ns 2000
* expect: g2_held 1 0
* expect: g1off_ns 106.67
* expect: vhold_v 2.0
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 2.0
vs1 VSS1 VSS2 0
vb1 vss1b VSS2 0
vb2 vss2b VSS2 0
vvor vor VSS2 3
btr trig VSS2 v=0.5*(v(vss1b)+v(vss2b))+2*exp(-time/500n)
vg1 g1 VSS2 pwl(0 0 20n 3 100n 3 110n 0)
vg2 g2 VSS2 pwl(0 0 20n 3 2.1u 3)
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
