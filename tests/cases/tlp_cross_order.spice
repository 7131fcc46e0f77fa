* bench: tlp_cross
* replace: interface.spice => rxfix_follows.spice
* Known answer in the other order: smallest gate-source voltage on the last BigFET (M22),
* and the receiver's PMOS (VDD2 held at 5 V, its gate at 0 V at the start) above its NMOS.
* expect: vclamp_v 3.2
* expect: vgs_min_v 1.5
* expect: rx_vgs_v 5.0
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 10n 4.0 20n 3.0 60n 3.2 100n 3.0 112.5n 0 120n 0)
vs1 VSS1 VSS2 0.5
vd2 VDD2 VSS2 5
bb1 vdd1b VSS2 v=v(VDD1,VSS2)
bvor vor VSS2 v=v(VDD1,VSS2)-0.4
vtr trig VSS2 1
vb2 vdd2b VSS2 5
vg1 g1 VSS2 2.0
vg2 g2 VSS2 2.5
vs11 s11 VSS2 0
vs21 s21 VSS2 0
vs12 s12 VSS2 0
vs22 s22 VSS2 1.0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
