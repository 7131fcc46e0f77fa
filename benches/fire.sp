* fire: all four BigFETs must fire in each of the four zap directions, 1 A, 100 ns, all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

* Each copy: the zapped supply, the grounded pin; the floating ground to the grounded pin
* and the unzapped supply to its own ground, 1 Mohm each. Open-circuit amplitude
* 50 ohm x 1 A + the direction's clamp limit (4.5 V same domain, 5.0 V cross).
* a: VDD1 to VSS1
xa a1 a1g a2 a2g norquad
xza a1 0 zap_tlp amp=54.5
vga a1g 0 0
rfa1 a2g a1g 1meg
rfa2 a2 a2g 1meg
* b: VDD1 to VSS2
xb b1 b1g b2 b2g norquad
xzb b1 0 zap_tlp amp=55
vgb b2g 0 0
rfb1 b1g b2g 1meg
rfb2 b2 b2g 1meg
* c: VDD2 to VSS2
xc c1 c1g c2 c2g norquad
xzc c2 0 zap_tlp amp=54.5
vgc c2g 0 0
rfc1 c1g c2g 1meg
rfc2 c1 c1g 1meg
* d: VDD2 to VSS1
xd d1 d1g d2 d2g norquad
xzd d2 0 zap_tlp amp=55
vgd d1g 0 0
rfd1 d2g d1g 1meg
rfd2 d1 d1g 1meg

.control
set num_threads=1
save v(a1) v(b1) v(c2) v(d2)
+ v(xa.g1) v(xa.g2) v(xa.s11) v(xa.s21) v(xa.s12) v(xa.s22)
+ v(xb.g1) v(xb.g2) v(xb.s11) v(xb.s21) v(xb.s12) v(xb.s22)
+ v(xc.g1) v(xc.g2) v(xc.s11) v(xc.s21) v(xc.s12) v(xc.s22)
+ v(xd.g1) v(xd.g2) v(xd.s11) v(xd.s21) v(xd.s12) v(xd.s22)
* isolbox solver knees (isolbox.spice)
foreach dut xa xb xc xd
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* A clamp that lets a zapped supply pass BVDSS (5.3 V at least, kit process specification)
* has failed: no model here carries breakdown, and past it the kit's models stall the solver. The run
* stops there, and every figure is then taken over the run so far, where it fails its row.
stop when v(a1) > 5.3
stop when v(b1) > 5.3
stop when v(c2) > 5.3
stop when v(d2) > 5.3
* every rail and inner node starts at 0 V
tran 10p 120n uic
let tend = time[length(time) - 1]
let w0 = 20e-9
let w1 = 100e-9
if tend < 119.9e-9
  let w0 = 0
  let w1 = tend
  let t_bvdss_ns = tend * 1e9
  print t_bvdss_ns
end
* smallest gate-source voltage of each BigFET at its own terminals, 20 to 100 ns
let v11a = v(xa.g1) - v(xa.s11)
meas tran m11_a min v11a from=$&w0 to=$&w1
let v21a = v(xa.g1) - v(xa.s21)
meas tran m21_a min v21a from=$&w0 to=$&w1
let v12a = v(xa.g2) - v(xa.s12)
meas tran m12_a min v12a from=$&w0 to=$&w1
let v22a = v(xa.g2) - v(xa.s22)
meas tran m22_a min v22a from=$&w0 to=$&w1
let v11b = v(xb.g1) - v(xb.s11)
meas tran m11_b min v11b from=$&w0 to=$&w1
let v21b = v(xb.g1) - v(xb.s21)
meas tran m21_b min v21b from=$&w0 to=$&w1
let v12b = v(xb.g2) - v(xb.s12)
meas tran m12_b min v12b from=$&w0 to=$&w1
let v22b = v(xb.g2) - v(xb.s22)
meas tran m22_b min v22b from=$&w0 to=$&w1
let v11c = v(xc.g1) - v(xc.s11)
meas tran m11_c min v11c from=$&w0 to=$&w1
let v21c = v(xc.g1) - v(xc.s21)
meas tran m21_c min v21c from=$&w0 to=$&w1
let v12c = v(xc.g2) - v(xc.s12)
meas tran m12_c min v12c from=$&w0 to=$&w1
let v22c = v(xc.g2) - v(xc.s22)
meas tran m22_c min v22c from=$&w0 to=$&w1
let v11d = v(xd.g1) - v(xd.s11)
meas tran m11_d min v11d from=$&w0 to=$&w1
let v21d = v(xd.g1) - v(xd.s21)
meas tran m21_d min v21d from=$&w0 to=$&w1
let v12d = v(xd.g2) - v(xd.s12)
meas tran m12_d min v12d from=$&w0 to=$&w1
let v22d = v(xd.g2) - v(xd.s22)
meas tran m22_d min v22d from=$&w0 to=$&w1
* the smallest of the sixteen, from measures that must all exist
let vgs_min_v = m11_a
if m21_a < vgs_min_v
  let vgs_min_v = m21_a
end
if m12_a < vgs_min_v
  let vgs_min_v = m12_a
end
if m22_a < vgs_min_v
  let vgs_min_v = m22_a
end
if m11_b < vgs_min_v
  let vgs_min_v = m11_b
end
if m21_b < vgs_min_v
  let vgs_min_v = m21_b
end
if m12_b < vgs_min_v
  let vgs_min_v = m12_b
end
if m22_b < vgs_min_v
  let vgs_min_v = m22_b
end
if m11_c < vgs_min_v
  let vgs_min_v = m11_c
end
if m21_c < vgs_min_v
  let vgs_min_v = m21_c
end
if m12_c < vgs_min_v
  let vgs_min_v = m12_c
end
if m22_c < vgs_min_v
  let vgs_min_v = m22_c
end
if m11_d < vgs_min_v
  let vgs_min_v = m11_d
end
if m21_d < vgs_min_v
  let vgs_min_v = m21_d
end
if m12_d < vgs_min_v
  let vgs_min_v = m12_d
end
if m22_d < vgs_min_v
  let vgs_min_v = m22_d
end
print vgs_min_v
.endc
.end
