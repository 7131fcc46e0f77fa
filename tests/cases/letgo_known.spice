* bench: letgo
* Known answer: G2 fires at 1 ns, lets go at 502 ns and re-fires twice (603 and 703 ns). The
* rail spikes to 4.0 V at 10 ns, outside both windows, holds 2.0 V to 100 ns and peaks at
* 3.5 V at 300 ns, 1.5 V above the 1 A clamp voltage.
* expect: ontime_ns 501
* expect: refires 2 0
* expect: vclamp_v 2.0
* expect: vrail_after_v 3.5
* expect: rise_over_v 1.5
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 10n 4.0 20n 2.0 100n 2.0 300n 3.5 500n 2.5 1.1u 0 1.5u 0)
vs1 VSS1 VSS2 0.5
vd2 VDD2 VSS2 0
vtr trig VSS2 1
vvor vor VSS2 2
vg1 g1 VSS2 2.0
vg2 g2 VSS2 pwl(0 0 3n 3 500n 3 503n 0 600n 0 603n 3 610n 3 613n 0 700n 0 703n 3 710n 3 713n 0)
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
