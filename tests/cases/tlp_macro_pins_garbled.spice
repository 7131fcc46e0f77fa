* Stand-in for the pins' rails with the VSS2 rail missing (a test case, not the IP).
.subckt norquad_pins VDD1 VSS1 VDD2 VDD1_IN VSS1_IN VDD2_IN
r1 VDD1 VDD1_IN 0.5
r2 VSS1 VSS1_IN 1u
r3 VDD2 VDD2_IN 1u
.ends norquad_pins
.subckt norquad_well VSS2 VDD2 VSS1
xiso VSS2 VDD2 VSS1 isolbox w=10u l=10u
.ends norquad_well
