* bench: tlp_macro
* cells: norquad
* replace: ../build/layout/norquad_pins.spice => tlp_macro_pins.spice
* Known answer: inside the macro the clamp holds 4.0 V at 10 ns, outside the 20-100 ns window,
* and 3.2 V at 60 ns inside it. The 55 V source sees 50 ohm and the pins' 1 ohm of rails, so
* it carries (55 - 3.2) / 51 = 1.0157 A there, and the pins read 3.2 + 1.0157 = 4.2157 V.
* expect: vclamp_v 4.2157
* expect: idut_a 1.0157
* Stand-in for the extracted macro: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 10n 4.0 20n 3.0 60n 3.2 100n 3.0 112.5n 0 120n 0)
rs1 VSS1 VSS2 1
rd2 VDD2 VSS2 1
.ends norquad
