* bench: bigfet_path
* cells: norquad_bigfet
* Known answer: the drain spikes to 4.0 V at 10 ns, outside the 20-100 ns window, and peaks
* at 2.8 V at 60 ns inside it; the 55 V source then carries (55 - 2.8) / 50 = 1.044 A.
* expect: vpath_v 2.8
* expect: idut_a 1.044
* Stand-in for the BigFET: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_bigfet D G S
vd dint S pwl(0 0 10n 4.0 20n 2.5 60n 2.8 100n 2.6 112.5n 0 120n 0)
rd D dint 1m
rg G S 1meg
.ends norquad_bigfet
