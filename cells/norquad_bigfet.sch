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
charge in a 200 ps edge (DR-2, DR-4). Two rows as
drawn, each 100 fingers of 15 um; L = 0.45 um, the
kit's shortest sg13_hv NMOS, for the most current
per gate charge. Body = S, the cell's p+ ring (in the
VSS2 isolated p-well for M12, M22).} -300 60 0 0 0.2 0.2 {}
C {iopin.sym} -240 -180 0 0 {name=p1 lab=D}
C {iopin.sym} -240 -140 0 0 {name=p2 lab=G}
C {iopin.sym} -240 -100 0 0 {name=p3 lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN[1:0] l=0.45u w=1500u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=S}
T {11 pF D-S MIM, 9 x 1.2 pF (28 x 28 um units,
the 3 x 3 array drawn over the rows): holds a
200 ps edge below 6 V until the gates are up
(vf-TLP row, DR-2). Top plates on D, bottom
plates (larger substrate parasitic) on S.} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 0 0 0 {name=C[8:0] model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=D}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=S}
