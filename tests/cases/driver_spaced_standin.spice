* Stand-in for the top netlist in the driver benches' cases (a test case, not the IP): the
* driver's two halves joined across the spaced gap, as norquad_driver_spaced joins them, with
* no strap resistance.
.subckt norquad_driver_spaced VOR IN OUT VSS
xn VOR IN n1 OUT VSS norquad_driver_nmos
xp VOR IN n1 OUT norquad_driver_pmos
.ends norquad_driver_spaced
