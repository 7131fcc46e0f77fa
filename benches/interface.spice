* Receiver fixture: an sg13_hv inverter in the VDD1 domain drives the gate of an sg13_hv
* inverter in the VDD2 domain (NMOS 10/0.5 um, PMOS 20/0.5 um, after the reference's test
* chip, "Quad-SCR Device for Cross-Domain ESD Protection", section IV-C).
* The driver's input sits on VSS1 itself, so its output follows VDD1 from the first edge:
* the receiver's gate then sees the whole VDD1-to-VSS2 voltage, the worst case (a driver
* whose input floats up on its gate capacitance would sit low through the edge and hide the
* peak). The receiver's output is loaded only by its own drain junctions.
.subckt norquad_rxfix VDD1 VSS1 VDD2 VSS2 tx_out rx_out
XTXP tx_out VSS1 VDD1 VDD1 sg13_hv_pmos w=20u l=0.5u ng=1
XTXN tx_out VSS1 VSS1 VSS1 sg13_hv_nmos w=10u l=0.5u ng=1
XRXP rx_out tx_out VDD2 VDD2 sg13_hv_pmos w=20u l=0.5u ng=1
XRXN rx_out tx_out VSS2 VSS2 sg13_hv_nmos w=10u l=0.5u ng=1
.ends norquad_rxfix
