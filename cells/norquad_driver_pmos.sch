v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {norquad_driver_pmos: the gate driver's PMOS half, inverter 1's and 2's PMOS in one n-well
on VOR with its n+ ring; with norquad_driver_nmos one driver from TRIG to a pair of BigFET
gates, used by drv1 and drv2 alike. No ground net, so that drv2's copy can sit outside the
VSS2 isolated p-well.} -260 -340 0 0 0.25 0.25 {}
C {iopin.sym} -240 -220 0 0 {name=p1 lab=VOR}
C {ipin.sym} -240 -180 0 0 {name=p2 lab=IN}
C {iopin.sym} -240 -140 0 0 {name=p3 lab=N1}
C {opin.sym} -240 -100 0 0 {name=p4 lab=OUT}
T {Inverter 1's PMOS, unskewed against MN1
(P/N = 3 for the hole mobility): trip near
VOR/2 (DR-1).
P in 20 um fingers, 30 of them, beside
inverter 2's in the same row.} -40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=MP1 l=0.4u w=600u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=VOR}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -10 0 1 {name=l3 lab=N1}
C {lab_pin.sym} 20 -40 0 1 {name=l4 lab=VOR}
T {Inverter 2's PMOS, 2,000 um: charges two
BigFET gates (about 2 x 13 pF) to Vgs(1 A)
within a 200 ps edge (DR-2). P fingers of
20 um as in inverter 1. It draws about 0.5 A
from VOR for a few hundred ps.} 400 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -40 0 0 {name=MP2 l=0.4u w=2000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=VOR}
C {lab_pin.sym} 380 -40 0 0 {name=l12 lab=N1}
C {lab_pin.sym} 420 -10 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 420 -40 0 1 {name=l14 lab=VOR}
