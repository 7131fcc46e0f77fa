* bench: tlp_macro
* cells: norquad
* replace: ../build/layout/norquad_pins.spice => tlp_macro_pins.spice
* A clamp that never fires: inside the macro VDD1 rises to 6 V in 5 ns (1.2 V/ns) while the
* source rises at 4.4 V/ns, and the pin reads the clamp plus 1 ohm of the source's current:
* Vpin = (50 x 1.2 t + 4.4 t) / 51 = 1.2627 V/ns x t. The run must stop where the VDD1 pin
* passes 5.3 V, at 4.197 ns, and take the figures over the run so far, where they fail the row.
* expect: t_bvdss_ns 4.197 0.02
* expect: vclamp_v 5.3 0.02
* Stand-in for the extracted macro: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad VDD1 VSS1 VDD2 VSS2
vcl VDD1 VSS2 pwl(0 0 5n 6 120n 6)
rs1 VSS1 VSS2 1
rd2 VDD2 VSS2 1
.ends norquad
