* ramp_time: power-up of one domain at a time and of both together, 0 to 3.6 V in 100 ns, 1 us, 3 us, 10 us and 100 us
.include ../cells/norquad.spice
.include isolbox.spice
.option method=gear reltol=1e-4
.param tramp=10u

* As benches/ramp.sp: three copies, each supply behind its own 2 ohm, both grounds at 0 V
*   xa: VDD1 ramps, VDD2 held at 0 V
*   xb: VDD2 ramps, VDD1 held at 0 V
*   xc: VDD1 and VDD2 ramp together, same start and ramp time
* The ramp starts at 1 us and goes to 3.6 V, the highest supply the ramp rows use, at every
* corner, as the model sweep does (model/decks/sweep_ramp.sp).
xa a_vdd1 0 a_vdd2 0 norquad
xb b_vdd1 0 b_vdd2 0 norquad
xc c_vdd1 0 c_vdd2 0 norquad
va1 a_src1 0 pwl(0 0 1u 0 {1u + tramp} 3.6)
ra1 a_src1 a_vdd1 2
va2 a_src2 0 0
ra2 a_src2 a_vdd2 2
vb1 b_src1 0 0
rb1 b_src1 b_vdd1 2
vb2 b_src2 0 pwl(0 0 1u 0 {1u + tramp} 3.6)
rb2 b_src2 b_vdd2 2
vc1 c_src1 0 pwl(0 0 1u 0 {1u + tramp} 3.6)
rc1 c_src1 c_vdd1 2
vc2 c_src2 0 pwl(0 0 1u 0 {1u + tramp} 3.6)
rc2 c_src2 c_vdd2 2

.control
set num_threads=1
set ramps = ( 1e-7 1e-6 3e-6 1e-5 1e-4 )
set tags = ( "100ns" "1us" "3us" "10us" "100us" )
let k = 0
foreach t $ramps
  let k = k + 1
  set tag = "$tags[$&k]"
  alterparam tramp = $t
  reset

  * reset reloads the circuit, so the saves and model changes follow it
  save i(va1) i(vb2) i(vc1) i(vc2)
+ v(xa.g1) v(xa.g2) v(xa.s11) v(xa.s21) v(xa.s12) v(xa.s22)
+ v(xb.g1) v(xb.g2) v(xb.s11) v(xb.s21) v(xb.s12) v(xb.s22)
+ v(xc.g1) v(xc.g2) v(xc.s11) v(xc.s21) v(xc.s12) v(xc.s22)
  * isolbox solver knees (isolbox.spice)
  foreach dut xa xb xc
    foreach knee $isolbox_knees
      altermod {$dut}.{$knee} fc=$isolbox_fc
    end
  end

  * ramp from 1 us, then 20 us flat
  let tend = 1e-6 + $t
  let tstop = tend + 20e-6
  let tstep = $t / 100
  if tstep > 20e-9
    let tstep = 20e-9
  end
  * every rail and inner node starts at 0 V, as the supplies do
  tran $&tstep $&tstop uic
  let t0 = 1e-6
  let t10 = tend + 10e-6

  * current drawn from the ramped supplies (both of them for xc): peak over the ramp and
  * 10 us after, then the highest 10 to 20 us after the ramp's end
  let ia = -i(va1)
  let ib = -i(vb2)
  let ic = -i(vc1) - i(vc2)
  meas tran pa_{$tag} max ia from=$&t0 to=$&t10
  meas tran pb_{$tag} max ib from=$&t0 to=$&t10
  meas tran pc_{$tag} max ic from=$&t0 to=$&t10
  meas tran sa_{$tag} max ia from=$&t10 to=$&tstop
  meas tran sb_{$tag} max ib from=$&t10 to=$&tstop
  meas tran sc_{$tag} max ic from=$&t10 to=$&tstop

  * highest gate-source voltage of any BigFET at its own terminals
  let a11 = v(xa.g1) - v(xa.s11)
  let a21 = v(xa.g1) - v(xa.s21)
  let a12 = v(xa.g2) - v(xa.s12)
  let a22 = v(xa.g2) - v(xa.s22)
  let b11 = v(xb.g1) - v(xb.s11)
  let b21 = v(xb.g1) - v(xb.s21)
  let b12 = v(xb.g2) - v(xb.s12)
  let b22 = v(xb.g2) - v(xb.s22)
  let c11 = v(xc.g1) - v(xc.s11)
  let c21 = v(xc.g1) - v(xc.s21)
  let c12 = v(xc.g2) - v(xc.s12)
  let c22 = v(xc.g2) - v(xc.s22)
  meas tran a11_{$tag} max a11 from=$&t0 to=$&tstop
  meas tran a21_{$tag} max a21 from=$&t0 to=$&tstop
  meas tran a12_{$tag} max a12 from=$&t0 to=$&tstop
  meas tran a22_{$tag} max a22 from=$&t0 to=$&tstop
  meas tran b11_{$tag} max b11 from=$&t0 to=$&tstop
  meas tran b21_{$tag} max b21 from=$&t0 to=$&tstop
  meas tran b12_{$tag} max b12 from=$&t0 to=$&tstop
  meas tran b22_{$tag} max b22 from=$&t0 to=$&tstop
  meas tran c11_{$tag} max c11 from=$&t0 to=$&tstop
  meas tran c21_{$tag} max c21 from=$&t0 to=$&tstop
  meas tran c12_{$tag} max c12 from=$&t0 to=$&tstop
  meas tran c22_{$tag} max c22 from=$&t0 to=$&tstop
  * The higher of two values is written out as (x + y + |x - y|) / 2 because ngspice's
  * if cannot read a {$tag} name.
  let ga1_{$tag} = (a11_{$tag} + a21_{$tag} + abs(a11_{$tag} - a21_{$tag})) / 2
  let ga2_{$tag} = (a12_{$tag} + a22_{$tag} + abs(a12_{$tag} - a22_{$tag})) / 2
  let ga_{$tag} = (ga1_{$tag} + ga2_{$tag} + abs(ga1_{$tag} - ga2_{$tag})) / 2
  let gb1_{$tag} = (b11_{$tag} + b21_{$tag} + abs(b11_{$tag} - b21_{$tag})) / 2
  let gb2_{$tag} = (b12_{$tag} + b22_{$tag} + abs(b12_{$tag} - b22_{$tag})) / 2
  let gb_{$tag} = (gb1_{$tag} + gb2_{$tag} + abs(gb1_{$tag} - gb2_{$tag})) / 2
  let gc1_{$tag} = (c11_{$tag} + c21_{$tag} + abs(c11_{$tag} - c21_{$tag})) / 2
  let gc2_{$tag} = (c12_{$tag} + c22_{$tag} + abs(c12_{$tag} - c22_{$tag})) / 2
  let gc_{$tag} = (gc1_{$tag} + gc2_{$tag} + abs(gc1_{$tag} - gc2_{$tag})) / 2

  * Each name is made once, from measures of this ramp alone: a measure that failed
  * leaves its name undefined, and the print below is then an error that voids the run.
  let vdd1_{$tag}_peak_ma = 1e3 * pa_{$tag}
  let vdd2_{$tag}_peak_ma = 1e3 * pb_{$tag}
  let both_{$tag}_peak_ma = 1e3 * pc_{$tag}
  let vdd1_{$tag}_settle_ua = 1e6 * sa_{$tag}
  let vdd2_{$tag}_settle_ua = 1e6 * sb_{$tag}
  let both_{$tag}_settle_ua = 1e6 * sc_{$tag}
  let vdd1_{$tag}_gate_v = ga_{$tag}
  let vdd2_{$tag}_gate_v = gb_{$tag}
  let both_{$tag}_gate_v = gc_{$tag}
  print vdd1_{$tag}_peak_ma vdd1_{$tag}_settle_ua vdd1_{$tag}_gate_v
  print vdd2_{$tag}_peak_ma vdd2_{$tag}_settle_ua vdd2_{$tag}_gate_v
  print both_{$tag}_peak_ma both_{$tag}_settle_ua both_{$tag}_gate_v
end
.endc
.end
