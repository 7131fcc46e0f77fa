* bench: tlp_macro
* cells: norquad
* replace: ../build/layout/norquad_pins.spice => tlp_macro_pins.spice
* Known answer in the other order: the highest point comes early in the window (3.4 V at
* 25 ns) and a lower one late (3.1 V at 90 ns). At 3.4 V the source carries
* (55 - 3.4) / 51 = 1.0118 A and the pins read 4.4118 V.
* expect: vclamp_v 4.4118
* expect: idut_a 1.0118
* Stand-in for the extracted macro: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 12.5n 3.0 25n 3.4 50n 3.0 90n 3.1 100n 3.0 112.5n 0 120n 0)
rs1 VSS1 VSS2 1
rd2 VDD2 VSS2 1
.ends norquad
