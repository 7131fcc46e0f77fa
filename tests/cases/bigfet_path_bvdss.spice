* bench: bigfet_path
* cells: norquad_bigfet
* A path that never clamps: the drain rises 0.2 V/ns and passes BVDSS (5.3 V) at 26.5 ns,
* where the run stops; the figures come from the run so far and vpath_v fails its row.
* expect: t_bvdss_ns 26.5
* expect: vpath_v 5.3
* Stand-in for the BigFET: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_bigfet D G S
vd dint S pwl(0 0 50n 10)
rd D dint 1m
rg G S 1meg
.ends norquad_bigfet
