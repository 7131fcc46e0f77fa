* ramp: power-up of one domain at a time, 10 us to {vdd}/{vdd2}, the other domain at 0 V
.include ../cells/norquad.spice
.include isolbox.spice

* Two copies of the clamp in one transient, each with its own mismatch draw:
*   xa (run A): VDD1 ramps, VDD2 held at 0 V
*   xb (run B): VDD2 ramps, VDD1 held at 0 V
* Both grounds of both copies at 0 V.
xa a_vdd1 0 a_vdd2 0 norquad
xb b_vdd1 0 b_vdd2 0 norquad

* Supplies: 1 us at 0 V, linear ramp over 10 us (1 to 11 us), then flat.
* Source impedance 2 ohm, a regulator's output plus package and bond wire: it leaves the
* ramp as drawn for any current within the row (5 mA x 2 ohm = 10 mV), yet a clamp that
* fired would still pull amperes through it, so no misfire is hidden. The held supply sits
* behind the same 2 ohm, so whatever the clamp pushes into it is seen, not shorted out.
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
save i(va1) i(vb2)
+ v(xa.g1) v(xa.g2) v(xa.s11) v(xa.s21) v(xa.s12) v(xa.s22)
+ v(xb.g1) v(xb.g2) v(xb.s11) v(xb.s21) v(xb.s12) v(xb.s22)
* isolbox solver knees (isolbox.spice)
foreach dut xa xb
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* every rail and inner node starts at 0 V, as the supplies do. The ramp ends at 11 us;
* the settle figure is read from 21 us on, the one-domain standby from 130 to 150 us. The
* slowest settling in this bias is the detector's R-C (under 1 us at every corner): VOR sits
* on the ramped supply through the cross-coupled PMOS (gate on the held supply at 0 V) and
* every gate net is held low by its inverter 2 NMOS, so 120 us is over a hundred time
* constants (checked below)
tran 20n 150u uic
* current drawn from the ramped supply (positive into the clamp)
let ia = -i(va1)
let ib = -i(vb2)
meas tran ia_pk max ia from=1u to=21u
meas tran ib_pk max ib from=1u to=21u
* settle: the highest current from 10 us after the ramp's end to the end of the run; it
* includes the 21 us point and the standby window, so it can never read below the standby
* average (a negative excess would mean a swapped sign, not a settled clamp)
meas tran ia_10 max ia from=21u to=150u
meas tran ib_10 max ib from=21u to=150u
meas tran ia_sb avg ia from=130u to=150u
meas tran ib_sb avg ib from=130u to=150u
* settled check: the standby current over 110-130 us, and at 149 us, against 130-150 us
* (an avg window past the run's end reads 0 without failing; a find there fails, so the
* point at 149 us also proves that the run reached its late window)
meas tran ia_sb0 avg ia from=110u to=130u
meas tran ib_sb0 avg ib from=110u to=130u
meas tran ia_end find ia at=149u
meas tran ib_end find ib at=149u
* gate-source voltage of each BigFET at its own terminals, ramp and 10 us after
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
* figures: the worse of the two domains, from measures that must all exist
let peak_ma = 1e3 * ia_pk
if ib_pk * 1e3 > peak_ma
  let peak_ma = 1e3 * ib_pk
end
let settle_ua = 1e6 * (ia_10 - ia_sb)
if (ib_10 - ib_sb) * 1e6 > settle_ua
  let settle_ua = 1e6 * (ib_10 - ib_sb)
end
let gate_max_v = a11_pk
if a21_pk > gate_max_v
  let gate_max_v = a21_pk
end
if a12_pk > gate_max_v
  let gate_max_v = a12_pk
end
if a22_pk > gate_max_v
  let gate_max_v = a22_pk
end
if b11_pk > gate_max_v
  let gate_max_v = b11_pk
end
if b21_pk > gate_max_v
  let gate_max_v = b21_pk
end
if b12_pk > gate_max_v
  let gate_max_v = b12_pk
end
if b22_pk > gate_max_v
  let gate_max_v = b22_pk
end
* the standby reference must be settled: the earlier window and the late point agree with
* it within 10 nA (a hundredth of the row)
let sb_drift_na = 1e9 * abs(ia_sb - ia_sb0)
if 1e9 * abs(ib_sb - ib_sb0) > sb_drift_na
  let sb_drift_na = 1e9 * abs(ib_sb - ib_sb0)
end
if 1e9 * abs(ia_sb - ia_end) > sb_drift_na
  let sb_drift_na = 1e9 * abs(ia_sb - ia_end)
end
if 1e9 * abs(ib_sb - ib_end) > sb_drift_na
  let sb_drift_na = 1e9 * abs(ib_sb - ib_end)
end
if sb_drift_na > 10
  echo "Error: the one-domain standby current is still drifting at 110-150 us"
end
* the one-domain standby currents themselves, for the datasheet
let sb_a_na = 1e9 * ia_sb
let sb_b_na = 1e9 * ib_sb
print peak_ma settle_ua gate_max_v sb_a_na sb_b_na sb_drift_na
* waveforms for the datasheet's plot (doc/plot_datasheet.py), in this run's own folder
wrdata ramp_wave.txt ia ib
.endc
.end
