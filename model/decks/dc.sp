* model fit: the DC parts of the blocks
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/norquad.spice
.option method=gear reltol=1e-4
.param vgate=2.5

* BigFET knee: the gate held where a 1 A zap puts it, 0.3 A of drain current
XRDK vdd dk Rparasitic R=@RDRAIN@
XRSK sk 0 Rparasitic R=@RSOURCE@
xknee dk gk sk norquad_bigfet
vgk gk 0 {vgate}
ik 0 vdd 0.3

* BigFET body diode, gate on source, 50 and 250 mA from source to drain
XRDB1 db1 dbr1 Rparasitic R=@RDRAIN@
XRSB1 sbr1 sb1 Rparasitic R=@RSOURCE@
xbody1 dbr1 sbr1 sbr1 norquad_bigfet
vb1 db1 0 0
ib1 0 sb1 50m
XRDB2 db2 dbr2 Rparasitic R=@RDRAIN@
XRSB2 sbr2 sb2 Rparasitic R=@RSOURCE@
xbody2 dbr2 sbr2 sbr2 norquad_bigfet
vb2 db2 0 0
ib2 0 sb2 250m

* ground diodes with their straps, 50 and 250 mA each way
xgd1 ga1 0 norquad_gnddiode
ig1 0 ga1 50m
xgd2 ga2 0 norquad_gnddiode
ig2 0 ga2 250m
xgd3 0 gb3 norquad_gnddiode
ig3 0 gb3 50m
xgd4 0 gb4 norquad_gnddiode
ig4 0 gb4 250m

* steering cross pair: VDD1 at 1.2 and 2.2 V, VDD2 at 0, 50 mA drawn from VOR
xst1 st1 0 vor1 0 norquad_steer
vst1 st1 0 1.2
is1 vor1 0 50m
xst2 st2 0 vor2 0 norquad_steer
vst2 st2 0 2.2
is2 vor2 0 50m

* driver's hold: IN at 1 V, OUT held at 0 V on a meter, the driver unpowered
xhold 0 hin hout 0 norquad_driver
vhin hin 0 1
vhout hout 0 0

* detector resistors: TRIG at 1 V, each ground on its own meter
xdet 0 trig r1 r2 norquad_detector
vtrig trig 0 1
vr1 r1 0 0
vr2 r2 0 0

.control
set num_threads=1
op
let knee_v = v(vdd)
let body_lo_v = v(sb1)
let body_hi_v = v(sb2)
let gnd12_lo_v = v(ga1)
let gnd12_hi_v = v(ga2)
let gnd21_lo_v = v(gb3)
let gnd21_hi_v = v(gb4)
let steer_lo_v = 1.2 - v(vor1)
let steer_hi_v = 2.2 - v(vor2)
let r1_kohm = 1e-3 / i(vr1)
let r2_kohm = 1e-3 / i(vr2)
let rfb_kohm = 1e-3 / i(vhout)
print rfb_kohm
print knee_v body_lo_v body_hi_v gnd12_lo_v gnd12_hi_v gnd21_lo_v gnd21_hi_v steer_lo_v steer_hi_v r1_kohm r2_kohm
.endc
.end
