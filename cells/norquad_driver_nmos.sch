v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {norquad_driver_nmos: the gate driver's NMOS half (inverter 1's and 2's NMOS, N1 pull-up,
OUT pull-down, hold), with norquad_driver_pmos one driver from TRIG to a pair of BigFET gates.
Used twice: drv1 (VSS = VSS1, OUT = G1) and drv2 (VSS = VSS2, OUT = G2, in the VSS2 isolated
p-well). No n-well: its p+ rings and resistor bodies are on VSS, its one ground tap.} -260 -340 0 0 0.25 0.25 {}
C {iopin.sym} -240 -220 0 0 {name=p1 lab=VOR}
C {ipin.sym} -240 -180 0 0 {name=p2 lab=IN}
C {iopin.sym} -240 -140 0 0 {name=p3 lab=N1}
C {iopin.sym} -240 -100 0 0 {name=p4 lab=OUT}
C {iopin.sym} -240 -60 0 0 {name=p5 lab=VSS}
T {Inverter 1's NMOS, unskewed against MP1
(P/N = 3 for the hole mobility): trip near
VOR/2 (DR-1).
N 200 um pulls inverter 2's 4 pF input
(nearly all MP2) down within about 100 ps
in a 200 ps edge.
N in 5 um fingers to fit the NMOS row
under the PMOS row of 20 um fingers.} -40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN1 l=0.45u w=200u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=N1}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=VSS}
T {Weak always-on pull-up, 26 kohm (rppd
1 x 100 um): N1 follows VOR from VOR = 0
on power-up, so inverter 2 holds the gates
off before inverter 1's PMOS can (DR-1).
Costs 0.13 mA only while a zap holds N1 low.} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RPU w=1e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l9 lab=VOR}
C {lab_pin.sym} 200 30 0 1 {name=l10 lab=N1}
T {Inverter 2's NMOS, 2/10 um, one finger,
weak on purpose: at the let-go it keeps the
gates at VOR until N1 is within a PMOS
threshold of VOR, and then the gates fall
through RPD in about 0.8 us, slowly and
monotonically, so the rail sees no step.
It and RPD hold the gates off when powered.} 400 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MN2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 380 80 0 0 {name=l16 lab=N1}
C {lab_pin.sym} 420 110 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 420 80 0 1 {name=l18 lab=VSS}
T {Gate pull-down, 30 kohm (rppd 1 x 115 um):
holds OUT at VSS while VOR is still below the
NMOS threshold on power-up, where inverter 2's
NMOS is off and the drains couple the gate nets
up (start-up row, DR-1). At the let-go the
gates discharge through it (30 kohm x 26 pF).
Draws nothing powered (OUT low) and 0.12 mA
while a zap holds OUT high.} 600 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RPD w=1e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 600 30 0 1 {name=l20 lab=VSS}
T {Hold while fired, 400 kohm (12 rppd
segments of 1 x 128.6 um in series): with
OUT at VOR the two drivers' holds and
R1 || R2 (133 kohm) settle TRIG at 0.4 VOR,
below the trip (0.46-0.51 VOR), so the
on-time grows but a powered clamp still lets
go. Idle (OUT low) it is one more pull-down
on TRIG, which R1 = R2 = 266 kohm allow for.} 800 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RFB[11:0] w=1e-6 l=128.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=OUT,rfb[10:0]}
C {lab_pin.sym} 800 30 0 1 {name=l22 lab=rfb[10:0],IN}
