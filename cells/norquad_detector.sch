v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {norquad_detector: the shared CR trigger. A fast rise of VOR couples TRIG up through C;
TRIG decays through R1 to VSS1 and R2 to VSS2 (tau_eff between R C / 2 and R C).
Resistor bodies on VSS1, the cell's one substrate tie.} -260 -320 0 0 0.25 0.25 {}
C {iopin.sym} -240 -220 0 0 {name=p1 lab=VOR}
C {iopin.sym} -240 -180 0 0 {name=p2 lab=TRIG}
C {iopin.sym} -240 -140 0 0 {name=p3 lab=VSS1}
C {iopin.sym} -240 -100 0 0 {name=p4 lab=VSS2}
T {C = 5 pF (58 x 58 um): large beside the
drivers' input gates, so TRIG starts well above
inverter 1's trip. Top plate on TRIG, bottom
plate (larger substrate parasitic) on VOR,
the driven node.} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TRIG}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VOR}
T {R1 = R2 = 160 kohm (rppd, 1 x 619 um):
tau_eff 0.4-0.8 us, so TRIG stays above
the trip for well over 100 ns at every
corner, while a 10 us ramp lifts TRIG
by only tau_eff dV/dt (about 0.2 V).} 200 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=1e-6 l=619e-6 model=rppd body=VSS1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=TRIG}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=VSS1}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1e-6 l=619e-6 model=rppd body=VSS1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=TRIG}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=VSS2}
T {estimated wiring until drawn} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=TRIG}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=VSS1}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=VOR}
C {lab_pin.sym} 700 30 0 1 {name=l10 lab=VSS1}
