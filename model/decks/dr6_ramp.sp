* DR-6 ramp on the model: one 10 us power-up per domain, as benches/rec_ramp.sp
.include @MODEL@

* na ramps VDD1 with VDD2 held at 0 V, nb ramps VDD2 with VDD1 held, every supply behind
* 2 ohm, both grounds at 0 V
na a_vdd1 0 a_vdd2 0 norquad_fit
nb b_vdd1 0 b_vdd2 0 norquad_fit

va1 a_src1 0 pwl(0 0 1u 0 11u @VDD@)
ra1 a_src1 a_vdd1 2
va2 a_src2 0 0
ra2 a_src2 a_vdd2 2
vb1 b_src1 0 0
rb1 b_src1 b_vdd1 2
vb2 b_src2 0 pwl(0 0 1u 0 11u @VDD2@)
rb2 b_src2 b_vdd2 2

.control
pre_osdi @OSDI@
set num_threads=1
save i(va1) i(vb2) v(na#vor) v(na#trig) v(nb#vor) v(nb#trig)
* every node starts at 0 V, as the supplies do
tran 20n 150u uic

* supply current, ramp and settle
let ia = -i(va1)
let ib = -i(vb2)
meas tran ia_pk max ia from=1u to=21u
meas tran ib_pk max ib from=1u to=21u
meas tran ia_late max ia from=21u to=150u
meas tran ib_late max ib from=21u to=150u
meas tran ia_sb avg ia from=130u to=150u
meas tran ib_sb avg ib from=130u to=150u
* a find past the run's end fails, so this also proves the run reached 149 us
meas tran ia_end find ia at=149u
meas tran ib_end find ib at=149u

* The model has no gate node: each gate is its driver's law, VOR x STEP((TRIG - trip) / vs)
* with the trip at k VOR but never below vtn, smoothed over vw. Both grounds are at 0 V, so
* G1 = G2 and each gate is its BigFETs' Vgs.
let tripa = @VTN@ + @VW@ * ln(1 + exp((@K@ * v(na#vor) - @VTN@) / @VW@))
let tripb = @VTN@ + @VW@ * ln(1 + exp((@K@ * v(nb#vor) - @VTN@) / @VW@))
let ga = @VW@ * ln(1 + exp(v(na#vor) / @VW@)) * 0.5 * (1 + tanh((v(na#trig) - tripa) / @VS@))
let gb = @VW@ * ln(1 + exp(v(nb#vor) / @VW@)) * 0.5 * (1 + tanh((v(nb#trig) - tripb) / @VS@))
meas tran gate_a_v max ga from=1u to=21u
meas tran gate_b_v max gb from=1u to=21u

* VOR and TRIG at the ramp's end and 10 us later
meas tran vor_a_end_v find v(na#vor) at=11u
meas tran trig_a_end_v find v(na#trig) at=11u
meas tran vor_a_late_v find v(na#vor) at=21u
meas tran trig_a_late_v find v(na#trig) at=21u
meas tran vor_b_end_v find v(nb#vor) at=11u
meas tran trig_b_end_v find v(nb#trig) at=11u
meas tran vor_b_late_v find v(nb#vor) at=21u
meas tran trig_b_late_v find v(nb#trig) at=21u

let peak_a_ua = 1e6 * ia_pk
let peak_b_ua = 1e6 * ib_pk
let settle_a_na = 1e9 * (ia_late - ia_sb)
let settle_b_na = 1e9 * (ib_late - ib_sb)
let standby_a_na = 1e9 * ia_sb
let standby_b_na = 1e9 * ib_sb
print peak_a_ua settle_a_na standby_a_na gate_a_v vor_a_end_v trig_a_end_v vor_a_late_v trig_a_late_v
print peak_b_ua settle_b_na standby_b_na gate_b_v vor_b_end_v trig_b_end_v vor_b_late_v trig_b_late_v
.endc
.end
