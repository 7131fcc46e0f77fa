* bench: tlp_cross
* replace: interface.spice => rxfix_follows.spice
* A clamp that never fires: VDD1 rises to 6 V in 5 ns. The run must stop where VDD1 passes
* 5.3 V (4.42 ns) and take every figure over the run so far, each then failing its row.
* expect: t_bvdss_ns 4.417 0.02
* expect: vclamp_v 5.3 0.02
* expect: vgs_min_v -0.3 0.02
* Stand-in for the clamp: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 5n 6 120n 6)
vs1 VSS1 VSS2 0
vd2 VDD2 VSS2 0
bb1 vdd1b VSS2 v=v(VDD1,VSS2)
bvor vor VSS2 v=v(VDD1,VSS2)
vtr trig VSS2 1
vb2 vdd2b VSS2 0
vg1 g1 VSS2 pwl(0 0 10n 2)
vg2 g2 VSS2 pwl(0 0 10n 2)
vs11 s11 VSS2 0.3
vs21 s21 VSS2 0
vs12 s12 VSS2 0
vs22 s22 VSS2 0
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
