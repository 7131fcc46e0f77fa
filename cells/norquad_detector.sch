v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {norquad_detector: the shared CR trigger. A fast rise of VOR couples TRIG up through C;
TRIG decays through R1 to VSS1, R2 to VSS2 and the drivers' holds.
Resistor bodies on VSS1, the cell's one substrate tie.} -260 -320 0 0 0.25 0.25 {}
C {iopin.sym} -240 -220 0 0 {name=p1 lab=VOR}
C {iopin.sym} -240 -180 0 0 {name=p2 lab=TRIG}
C {iopin.sym} -240 -140 0 0 {name=p3 lab=VSS1}
C {iopin.sym} -240 -100 0 0 {name=p4 lab=VSS2}
T {C = 4 x 1.27 pF (29 x 29 um units, the
2 x 2 array as drawn): 5 pF, large beside
the drivers' input gates, so TRIG starts
well above inverter 1's trip. Top plates on
TRIG, bottom plates (larger substrate
parasitic) on VOR, the driven node.} -40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C[3:0] model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TRIG}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VOR}
T {R1 = R2 = 266 kohm, each 12 segments of
rppd 1 x 85.8 um (22.2 kohm), in series as
drawn. With the drivers' two 400 kohm holds
(OUT low when idle), TRIG sees 80 kohm to
ground: tau_eff 0.4-0.8 us, so TRIG stays
above the trip for well over 100 ns at every
corner, while a 10 us ramp lifts TRIG by
only tau_eff dV/dt (about 0.2 V).} 200 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1[11:0] w=1e-6 l=85.8e-6 model=rppd body=VSS1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=TRIG,r1[10:0]}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=r1[10:0],VSS1}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2[11:0] w=1e-6 l=85.8e-6 model=rppd body=VSS1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=TRIG,r2[10:0]}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=r2[10:0],VSS2}
