* rec_ramp: one 10 us power-up per domain, no samples, with VOR and TRIG, recorded outside the rows
.include ../cells/norquad.spice
.include isolbox.spice

* As benches/ramp.sp: xa ramps VDD1 with VDD2 held at 0 V, xb ramps VDD2 with VDD1 held,
* every supply behind 2 ohm, both grounds of both copies at 0 V
xa a_vdd1 0 a_vdd2 0 norquad
xb b_vdd1 0 b_vdd2 0 norquad

va1 a_src1 0 pwl(0 0 1u 0 11u {vdd})
ra1 a_src1 a_vdd1 2
va2 a_src2 0 0
ra2 a_src2 a_vdd2 2
vb1 b_src1 0 0
rb1 b_src1 b_vdd1 2
vb2 b_src2 0 pwl(0 0 1u 0 11u {vdd2})
rb2 b_src2 b_vdd2 2

.control
set num_threads=1
save i(va1) i(vb2) v(xa.vor) v(xa.trig) v(xb.vor) v(xb.trig)
+ v(xa.g1) v(xa.g2) v(xa.s11) v(xa.s21) v(xa.s12) v(xa.s22)
+ v(xb.g1) v(xb.g2) v(xb.s11) v(xb.s21) v(xb.s12) v(xb.s22)
* isolbox solver knees (isolbox.spice)
foreach dut xa xb
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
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

* gate-source voltage of each BigFET
let a11 = v(xa.g1) - v(xa.s11)
let a21 = v(xa.g1) - v(xa.s21)
let a12 = v(xa.g2) - v(xa.s12)
let a22 = v(xa.g2) - v(xa.s22)
let b11 = v(xb.g1) - v(xb.s11)
let b21 = v(xb.g1) - v(xb.s21)
let b12 = v(xb.g2) - v(xb.s12)
let b22 = v(xb.g2) - v(xb.s22)
meas tran a11_pk max a11 from=1u to=21u
meas tran a21_pk max a21 from=1u to=21u
meas tran a12_pk max a12 from=1u to=21u
meas tran a22_pk max a22 from=1u to=21u
meas tran b11_pk max b11 from=1u to=21u
meas tran b21_pk max b21 from=1u to=21u
meas tran b12_pk max b12 from=1u to=21u
meas tran b22_pk max b22 from=1u to=21u

* VOR and TRIG at the ramp's end and 10 us later
meas tran vor_a_end_v find v(xa.vor) at=11u
meas tran trig_a_end_v find v(xa.trig) at=11u
meas tran vor_a_late_v find v(xa.vor) at=21u
meas tran trig_a_late_v find v(xa.trig) at=21u
meas tran vor_b_end_v find v(xb.vor) at=11u
meas tran trig_b_end_v find v(xb.trig) at=11u
meas tran vor_b_late_v find v(xb.vor) at=21u
meas tran trig_b_late_v find v(xb.trig) at=21u

* figures per domain
let peak_a_ua = 1e6 * ia_pk
let peak_b_ua = 1e6 * ib_pk
let settle_a_na = 1e9 * (ia_late - ia_sb)
let settle_b_na = 1e9 * (ib_late - ib_sb)
let standby_a_na = 1e9 * ia_sb
let standby_b_na = 1e9 * ib_sb
let gate_a_v = a11_pk
if a21_pk > gate_a_v
  let gate_a_v = a21_pk
end
if a12_pk > gate_a_v
  let gate_a_v = a12_pk
end
if a22_pk > gate_a_v
  let gate_a_v = a22_pk
end
let gate_b_v = b11_pk
if b21_pk > gate_b_v
  let gate_b_v = b21_pk
end
if b12_pk > gate_b_v
  let gate_b_v = b12_pk
end
if b22_pk > gate_b_v
  let gate_b_v = b22_pk
end
print peak_a_ua settle_a_na standby_a_na gate_a_v vor_a_end_v trig_a_end_v vor_a_late_v trig_a_late_v
print peak_b_ua settle_b_na standby_b_na gate_b_v vor_b_end_v trig_b_end_v vor_b_late_v trig_b_late_v
.endc
.end
