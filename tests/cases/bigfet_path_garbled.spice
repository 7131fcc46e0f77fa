* bench: bigfet_path
* cells: norquad_bigfet
* A garbled input: the stand-in lost its gate port. The bench must fail, not print a figure.
* expect: fails
* expect: vpath_v 0
* Stand-in for the BigFET: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_bigfet D S
vd dint S pwl(0 0 10n 4.0 20n 2.5 60n 2.8 100n 2.6 112.5n 0 120n 0)
rd D dint 1m
.ends norquad_bigfet
