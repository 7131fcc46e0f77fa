v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {norquad_bigfet: one supply-to-ground clamp path. Used four times (M11, M21, M12, M22).
The gate is driven from VOR by a norquad_driver; the clamp conducts only while it is held.} -260 -300 0 0 0.25 0.25 {}
T {3,000 um: at 1 A it runs saturated at Vgs = Vds
near 2.5-3 V (cross row <= 5.0 V) while its gate net
(two BigFETs) stays small enough for inverter 2 to
charge in a 200 ps edge (DR-2, DR-4). 200 fingers
of 15 um; L = 0.45 um, the kit's shortest sg13_hv
NMOS, for the most current per gate charge.
Body = S (in the VSS2 isolated p-well for M12, M22).} -300 60 0 0 0.2 0.2 {}
C {iopin.sym} -240 -180 0 0 {name=p1 lab=D}
C {iopin.sym} -240 -140 0 0 {name=p2 lab=G}
C {iopin.sym} -240 -100 0 0 {name=p3 lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=0.45u w=3000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=S}
T {11 pF D-S MIM (85 x 85 um at 1.5 fF/um2):
holds a 200 ps edge below 6 V until the gates
are up (vf-TLP row, DR-2). Top plate on D,
bottom plate (larger substrate parasitic) on S.} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 0 0 0 {name=CDS model=cap_cmim w=85e-6 l=85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=D}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=S}
T {estimated wiring until drawn: drain and
gate straps over the array} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 0 0 0 {name=CWD model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l7 lab=D}
C {lab_pin.sym} 460 30 0 1 {name=l8 lab=S}
C {sg13g2_pr/cap_cpara.sym} 560 0 0 0 {name=CWG model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l9 lab=G}
C {lab_pin.sym} 560 30 0 1 {name=l10 lab=S}
