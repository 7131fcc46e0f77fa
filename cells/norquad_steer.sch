v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {norquad_steer: supply-OR for the detector and drivers. VOR follows the higher of VDD1, VDD2.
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
