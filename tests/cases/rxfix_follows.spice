* Stand-in receiver fixture for the measurement tests (not a bench case by itself): the
* driver's output is VDD1 exactly, the receiver's output a plain load.
.subckt norquad_rxfix VDD1 VSS1 VDD2 VSS2 tx_out rx_out
btx tx_out 0 v=v(VDD1)
rrx rx_out VSS2 1k
.ends norquad_rxfix
