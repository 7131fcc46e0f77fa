* model fit: the detector's step and decay, loaded by both drivers, which fire
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/norquad.spice
.option method=gear reltol=1e-4

xdet vor trig 0 0 norquad_detector
xdrv1 vor trig out1 0 norquad_driver
xdrv2 vor trig out2 0 norquad_driver

* VOR from 0 V to the supply in 1 ns, held stiff (2 ohm) so that the drivers' current
* draws no droop that TRIG would follow
vs src 0 pwl(0 0 1n {vdd})
rs src vor 2

.control
set num_threads=1
save v(vor) v(trig)
* every node starts at 0 V
tran 20p 250n 0 1n uic
meas tran step_v find v(trig) at=3n
meas tran vor_v find v(vor) at=3n
* three points past the edge, equally spaced, while TRIG is still above inverter 1's trip
* and falls towards the floor that the holds set
meas tran trig30_v find v(trig) at=30n
meas tran trig130_v find v(trig) at=130n
meas tran trig230_v find v(trig) at=230n
print step_v vor_v trig30_v trig130_v trig230_v
.endc
.end
