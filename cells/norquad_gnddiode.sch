v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {norquad_gnddiode: anti-parallel diode-connected sg13_hv NMOS between the two grounds.
A cross-domain zap returns part of its current through one of these (the path through
the other ground's BigFET); its drop subtracts from that BigFET's gate-source voltage.
Each device's body is its own source side: MA (VSS1 -> VSS2) sits in the isolated
p-well on VSS2 (the top netlist's isolbox), MB (VSS2 -> VSS1) in the VSS1 substrate.} -260 -300 0 0 0.25 0.25 {}
T {3,000 um: keeps the ground drop low at
the 0.1-0.3 A a cross zap sends this way
(fires margin, design review DR-4).
200 fingers of 15 um; L = 0.45 um, the
kit's shortest sg13_hv NMOS.} 60 -110 0 0 0.2 0.2 {}
C {iopin.sym} -240 -140 0 0 {name=p1 lab=VSS1}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=VSS2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA l=0.45u w=3000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSS1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS2}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB l=0.45u w=3000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VSS2}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=VSS2}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS1}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS1}
T {estimated wiring between the two
ground straps, until drawn} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 140 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 300 110 0 1 {name=l9 lab=VSS1}
C {lab_pin.sym} 300 170 0 1 {name=l10 lab=VSS2}
