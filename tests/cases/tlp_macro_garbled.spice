* bench: tlp_macro
* cells: norquad
* replace: ../build/layout/norquad_pins.spice => tlp_macro_pins_garbled.spice
* A garbled input: the rails file has no VSS2 rail. The bench must fail, not print a figure.
* expect: fails
* expect: vclamp_v 0
* Stand-in for the extracted macro: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 10n 4.0 20n 3.0 60n 3.2 100n 3.0 112.5n 0 120n 0)
rs1 VSS1 VSS2 1
rd2 VDD2 VSS2 1
.ends norquad
