* iso_off: one domain at 3.6 V, the other off, from a settled transient
.include ../cells/norquad.spice
.include isolbox.spice
.option method=gear reltol=1e-4

* Four copies, both grounds of each at 0 V; the powered supply ramps 0 to 3.6 V over 10 us
* (1 to 11 us) behind 2 ohm and holds. The off supply is either a regulator held at 0 V
* behind 2 ohm, or gone, its rail open to ground through 1 Mohm (what a meter or a weak
* pull-down on the board leaves).
*   xa: VDD1 on, VDD2 at 0 V      xb: VDD1 on, VDD2 open
*   xc: VDD2 on, VDD1 at 0 V      xd: VDD2 on, VDD1 open
xa a_vdd1 0 a_vdd2 0 norquad
xb b_vdd1 0 b_vdd2 0 norquad
xc c_vdd1 0 c_vdd2 0 norquad
xd d_vdd1 0 d_vdd2 0 norquad

va1 a_src1 0 pwl(0 0 1u 0 11u 3.6)
ra1 a_src1 a_vdd1 2
va2 a_src2 0 0
ra2 a_src2 a_vdd2 2

vb1 b_src1 0 pwl(0 0 1u 0 11u 3.6)
rb1 b_src1 b_vdd1 2
rb2 b_vdd2 0 1meg

vc1 c_src1 0 0
rc1 c_src1 c_vdd1 2
vc2 c_src2 0 pwl(0 0 1u 0 11u 3.6)
rc2 c_src2 c_vdd2 2

rd1 d_vdd1 0 1meg
vd2 d_src2 0 pwl(0 0 1u 0 11u 3.6)
rd2 d_src2 d_vdd2 2

.control
set num_threads=1
save i(va2) i(vc1) v(b_vdd2) v(d_vdd1)
* isolbox solver knees (isolbox.spice)
foreach dut xa xb xc xd
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* every rail and inner node starts at 0 V, as the supplies do. The open rail charges through
* 1 Mohm against the off domain's rail capacitance (about 100 pF with the BigFETs' drains), so
* the figures come from 3 to 4 ms, checked against 2 to 3 ms.
tran 1u 4m uic

* current out of the off pin into its supply, positive when the clamp back-powers it
let ia = i(va2)
let ic = i(vc1)
meas tran ia_avg avg ia from=3m to=4m
meas tran ia_avg0 avg ia from=2m to=3m
meas tran ic_avg avg ic from=3m to=4m
meas tran ic_avg0 avg ic from=2m to=3m
* an avg window past the run's end reads 0 without failing; a find there fails
meas tran ia_end find ia at=3.99m
meas tran ic_end find ic at=3.99m

* the open rail
meas tran vb_avg avg v(b_vdd2) from=3m to=4m
meas tran vb_avg0 avg v(b_vdd2) from=2m to=3m
meas tran vb_end find v(b_vdd2) at=3.99m
meas tran vd_avg avg v(d_vdd1) from=3m to=4m
meas tran vd_avg0 avg v(d_vdd1) from=2m to=3m
meas tran vd_end find v(d_vdd1) at=3.99m

let vdd2_off_na = 1e9 * ia_avg
let vdd1_off_na = 1e9 * ic_avg
let vdd2_open_v = vb_avg
let vdd1_open_v = vd_avg

* worse domain
let off_na = vdd2_off_na
if vdd1_off_na > off_na
  let off_na = vdd1_off_na
end
let open_v = vdd2_open_v
if vdd1_open_v > open_v
  let open_v = vdd1_open_v
end

* Settled: the earlier window and the last point agree with the figure within 5 %, or
* within 1 nA and 5 mV, a hundredth of the rows' limits, where the figure is smaller.
let drift_na = 1e9 * abs(ia_avg0 - ia_avg)
if 1e9 * abs(ia_end - ia_avg) > drift_na
  let drift_na = 1e9 * abs(ia_end - ia_avg)
end
if 1e9 * abs(ic_avg0 - ic_avg) > drift_na
  let drift_na = 1e9 * abs(ic_avg0 - ic_avg)
end
if 1e9 * abs(ic_end - ic_avg) > drift_na
  let drift_na = 1e9 * abs(ic_end - ic_avg)
end
let drift_v = abs(vb_avg0 - vb_avg)
if abs(vb_end - vb_avg) > drift_v
  let drift_v = abs(vb_end - vb_avg)
end
if abs(vd_avg0 - vd_avg) > drift_v
  let drift_v = abs(vd_avg0 - vd_avg)
end
if abs(vd_end - vd_avg) > drift_v
  let drift_v = abs(vd_end - vd_avg)
end
if drift_na > 1 and drift_na > 0.05 * abs(off_na)
  echo "Error: the current into the off domain is still drifting at 2-4 ms"
end
if drift_v > 0.005 and drift_v > 0.05 * abs(open_v)
  echo "Error: the open rail is still drifting at 2-4 ms"
end
print vdd2_off_na vdd1_off_na off_na drift_na
print vdd2_open_v vdd1_open_v open_v drift_v
.endc
.end
