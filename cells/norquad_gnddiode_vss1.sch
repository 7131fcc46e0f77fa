v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {norquad_gnddiode_vss1: diode-connected sg13_hv NMOS from VSS2 to VSS1, body on VSS1.
One of the two anti-parallel ground diodes (the other is norquad_gnddiode_vss2). A
cross-domain zap returns part of its current through one of them (the path through the
other ground's BigFET); its drop subtracts from that BigFET's gate-source voltage. This one
sits in the common substrate, its p+ ring on VSS1.} -260 -300 0 0 0.25 0.25 {}
T {3,000 um: keeps the ground drop low at
the 0.1-0.3 A a cross zap sends this way
(fires margin, design review DR-4).
200 fingers of 15 um in two rows as
drawn; L = 0.45 um, the kit's shortest
sg13_hv NMOS. Gate = drain = VSS2,
body = source = VSS1 (the p+ ring).} 60 -110 0 0 0.2 0.2 {}
C {iopin.sym} -240 -140 0 0 {name=p1 lab=VSS1}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=VSS2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB l=0.45u w=3000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSS2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS2}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS1}
