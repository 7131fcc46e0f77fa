* bench: bigfet_path
* cells: norquad_bigfet
* Known answer in the other order: 2.6 V early in the window (30 ns), 2.9 V late (95 ns).
* expect: vpath_v 2.9
* expect: idut_a 1.042
* Stand-in for the BigFET: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_bigfet D G S
vd dint S pwl(0 0 10n 1.0 30n 2.6 60n 2.3 95n 2.9 100n 2.5 112.5n 0 120n 0)
rd D dint 1m
rg G S 1meg
.ends norquad_bigfet
