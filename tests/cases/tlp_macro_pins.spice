* Stand-in for the pins' rails and the isolated p-well of tlp_macro's cases (a test case, not
* the IP): 0.5 ohm in VDD1 and in VSS2, none elsewhere, so the pins see the clamp plus 1 ohm.
.subckt norquad_pins VDD1 VSS1 VDD2 VSS2 VDD1_IN VSS1_IN VDD2_IN VSS2_IN
r1 VDD1 VDD1_IN 0.5
r2 VSS1 VSS1_IN 1u
r3 VDD2 VDD2_IN 1u
r4 VSS2 VSS2_IN 0.5
.ends norquad_pins
.subckt norquad_well VSS2 VDD2 VSS1
xiso VSS2 VDD2 VSS1 isolbox w=10u l=10u
.ends norquad_well
