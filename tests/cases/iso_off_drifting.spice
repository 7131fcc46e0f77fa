* bench: iso_off
* A leak that still grows through 2 to 4 ms (50 nA per ms into the off rail): the deck's
* settling check must void the run.
* expect: fails
* Stand-in for the clamp: a growing current source and rail capacitance (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
b12 VDD1 VDD2 i=(v(VDD1,VSS1) > 1.8 ? 50n * time / 1m : 0)
c1 VDD1 VSS1 10p
c2 VDD2 VSS2 10p
xiso VSS2 VSS2 VSS2 isolbox w=10u l=10u
.ends norquad
