* model fit: the driver's trip, with VOR where a 1 A zap puts it and at 1 V, where inverter
* 1's NMOS threshold sets it
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/norquad.spice
.option method=gear reltol=1e-4
.param vgate=2.5

xdrv vor in out 0 norquad_driver
vvor vor 0 {vgate}
xlow vorl in outl 0 norquad_driver
vvorl vorl 0 1
vin in 0 0

.control
set num_threads=1
dc vin 0 {vgate} 2m
let vout = v(out) / v(vor)
meas dc in25_v when vout=0.25 rise=1
meas dc in50_v when vout=0.5 rise=1
meas dc in75_v when vout=0.75 rise=1
meas dc vor_v find v(vor) at=0
let voutl = v(outl) / v(vorl)
meas dc low50_v when voutl=0.5 rise=1
meas dc vorl_v find v(vorl) at=0
print in25_v in50_v in75_v vor_v low50_v vorl_v
.endc
.end
