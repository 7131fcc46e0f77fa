v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {norquad_steer: supply-OR for the detector and drivers. VOR follows the higher of VDD1, VDD2.
Two off-rail bleeders hold a dead supply at ground while the other is up.
All four PMOS share one n-well on VOR, ringed by p+ on VSS1 (the cell's one substrate tie)
and an outer n-well ring on VOR (DR-8).} -260 -320 0 0 0.25 0.25 {}
C {iopin.sym} -240 -220 0 0 {name=p1 lab=VDD1}
C {iopin.sym} -240 -180 0 0 {name=p2 lab=VDD2}
C {iopin.sym} -240 -140 0 0 {name=p3 lab=VOR}
C {iopin.sym} -240 -100 0 0 {name=p4 lab=VSS1}
T {Cross pair, 8,000 um each (400 x 20 um):
in a zap the gate sees the other, unpowered
supply, so VOR reaches the zapped rail with no
threshold drop and the drivers' gate charge
flows in the channel, not the p+/n-well junction
(DR-3); after power-down it bleeds VOR to about
one threshold (DR-7). L = 0.4 um, the kit's
shortest sg13_hv PMOS. vf-TLP peak at ss_hot
5.48 V at 4,000 um, 5.36 at 8,000, 5.33 at 12,000.
The drop VDDx - VOR stays about 0.87 V, set in
the edge's first 150 ps, where VDDx - VDDy is
still near |Vtp| (channel, not junction, carries).
Drawn in four rows of 100 fingers a side: MX1
west and MX2 east of the VOR column.} -40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MX1 l=0.4u w=8000u ng=400 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD2}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VOR}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VOR}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MX2 l=0.4u w=8000u ng=400 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD2}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VDD1}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VOR}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VOR}
T {Diode pair, 200 um each (20 x 10 um): holds VOR
within a subthreshold drop of the supplies when
both are up and equal, where the cross pair is off.
Drawn as one row under the cross pair, MD1 and MD2
each side of the VOR column.} 400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MD1 l=0.4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VOR}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VOR}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VOR}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MD2 l=0.4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDD2}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VOR}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VOR}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VOR}
T {Off-rail bleeders, one a domain: with the other supply
up and this one off, the cross PMOS on this side leaks
VOR into the dead rail at Vgs = 0 (0.43 uA at ff_hot,
enough to float an open rail to 0.32 V through 1 Mohm).
MNx/MPx invert the rail on VOR and MBx holds it down.
MPx is long and weak, so the trip sits near MNx's
threshold and MBx lets go early in the rail's own ramp
(30 uA at most at ff_hot). MBx is long, so a bleeder
fired on a powered supply costs little.} 800 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lMP1s lab=VOR}
C {lab_pin.sym} 780 0 0 0 {name=lMP1g lab=VDD1}
C {lab_pin.sym} 820 30 0 1 {name=lMP1d lab=BG1}
C {lab_pin.sym} 820 0 0 1 {name=lMP1b lab=VOR}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=lMN1d lab=BG1}
C {lab_pin.sym} 940 0 0 0 {name=lMN1g lab=VDD1}
C {lab_pin.sym} 980 30 0 1 {name=lMN1s lab=VSS1}
C {lab_pin.sym} 980 0 0 1 {name=lMN1b lab=VSS1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=MB1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=lMB1d lab=VDD1}
C {lab_pin.sym} 1100 0 0 0 {name=lMB1g lab=BG1}
C {lab_pin.sym} 1140 30 0 1 {name=lMB1s lab=VSS1}
C {lab_pin.sym} 1140 0 0 1 {name=lMB1b lab=VSS1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MP2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=lMP2s lab=VOR}
C {lab_pin.sym} 1260 0 0 0 {name=lMP2g lab=VDD2}
C {lab_pin.sym} 1300 30 0 1 {name=lMP2d lab=BG2}
C {lab_pin.sym} 1300 0 0 1 {name=lMP2b lab=VOR}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MN2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=lMN2d lab=BG2}
C {lab_pin.sym} 1420 0 0 0 {name=lMN2g lab=VDD2}
C {lab_pin.sym} 1460 30 0 1 {name=lMN2s lab=VSS1}
C {lab_pin.sym} 1460 0 0 1 {name=lMN2b lab=VSS1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MB2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=lMB2d lab=VDD2}
C {lab_pin.sym} 1580 0 0 0 {name=lMB2g lab=BG2}
C {lab_pin.sym} 1620 30 0 1 {name=lMB2s lab=VSS1}
C {lab_pin.sym} 1620 0 0 1 {name=lMB2b lab=VSS1}
