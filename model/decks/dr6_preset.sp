* DR-6 preset-VOR zap on the model: 1 A from VDD1 to VSS2 with VOR preset, as benches/rec_preset.sp
.include @MODEL@
.include @ROOT@/benches/stress.spice

nm vdd1 vss1 vdd2 vss2 norquad_fit

* as benches/rec_preset.sp: 55 V behind 50 ohm into VDD1, VSS2 grounded, the floating
* ground to it and VDD2 to its own ground through 1 Mohm
xz vdd1 0 zap_tlp amp=55
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

* The preset: ngspice reads .ic before the model adds its inner nodes, so .ic v(nm#vor) is
* ignored with a warning and VOR starts at 0 V. VDD1 is held at the preset level in the
* operating point instead (no uic), and the model's own steering carries VOR there. On the
* transistors the VOR hold pulls VDD1 up through the cross pair the same way (to 3.55 V at
* ff_hot). The hold is released at 0 s, when the zap starts.
.ic v(vdd1)=@VOR@

.control
pre_osdi @OSDI@
set num_threads=1
save v(xz.src) v(vdd1) v(vss1) v(vdd2) v(vss2) v(nm#vor) v(nm#trig)
* past BVDSS the transistors have no model, so the model stops where they do
stop when v(vdd1) > 6
tran 10p 120n
let vor0_v = v(nm#vor)[0]
let trig0_v = v(nm#trig)[0]
let vdd1_0_v = v(vdd1)[0]
let vdd2_0_v = v(vdd2)[0]
let tend = time[length(time) - 1]
let vcl = v(vdd1) - v(vss2)

* VOR over the first nanoseconds
meas tran vor_0p5_v find v(nm#vor) at=0.5n
meas tran vor_1_v find v(nm#vor) at=1n
meas tran vor_1p5_v find v(nm#vor) at=1.5n
meas tran vor_2_v find v(nm#vor) at=2n
print vor0_v trig0_v vdd1_0_v vdd2_0_v vor_0p5_v vor_1_v vor_1p5_v vor_2_v

* The model has no gate node: each gate is its driver's law, VOR x STEP((TRIG - trip) / vs)
* above its own ground, with the trip at k VOR but never below vtn, smoothed over vw. Each
* BigFET's source is the lower of its two terminals.
let vorg1 = v(nm#vor) - v(vss1)
let vorg2 = v(nm#vor) - v(vss2)
let trip1 = @VTN@ + @VW@ * ln(1 + exp((@K@ * vorg1 - @VTN@) / @VW@))
let trip2 = @VTN@ + @VW@ * ln(1 + exp((@K@ * vorg2 - @VTN@) / @VW@))
let g1 = v(vss1) + @VW@ * ln(1 + exp(vorg1 / @VW@)) * 0.5 * (1 + tanh((v(nm#trig) - v(vss1) - trip1) / @VS@))
let g2 = v(vss2) + @VW@ * ln(1 + exp(vorg2 / @VW@)) * 0.5 * (1 + tanh((v(nm#trig) - v(vss2) - trip2) / @VS@))
let s11 = 0.5 * (v(vdd1) + v(vss1) - abs(v(vdd1) - v(vss1)))
let s21 = 0.5 * (v(vdd2) + v(vss1) - abs(v(vdd2) - v(vss1)))
let s12 = 0.5 * (v(vdd1) + v(vss2) - abs(v(vdd1) - v(vss2)))
let s22 = 0.5 * (v(vdd2) + v(vss2) - abs(v(vdd2) - v(vss2)))
let vgs11 = g1 - s11
let vgs21 = g1 - s21
let vgs12 = g2 - s12
let vgs22 = g2 - s22

* figures as benches/rec_preset.sp prints them
if tend < 119n
  meas tran t_bv when vcl=5.3 rise=1
  let tbv_ns = t_bv * 1e9
  meas tran vor_bv_v find v(nm#vor) at=$&t_bv
  meas tran trig_bv_v find v(nm#trig) at=$&t_bv
  meas tran vgs12_bv_v find vgs12 at=$&t_bv
  echo "VDD1 passed 6 V before the clamp fired; figures at BVDSS (5.3 V) follow"
  print tbv_ns vor_bv_v trig_bv_v vgs12_bv_v
else
  meas tran vclamp_v max vcl from=20n to=100n
  meas tran vpeak_v max vcl from=0 to=112.5n
  let idut = (v(xz.src) - v(vdd1)) / 50
  meas tran idut_a min idut from=20n to=100n
  meas tran vgs11_min min vgs11 from=20n to=100n
  meas tran vgs21_min min vgs21 from=20n to=100n
  meas tran vgs12_min min vgs12 from=20n to=100n
  meas tran vgs22_min min vgs22 from=20n to=100n
  let vgs_min_v = vgs11_min
  if vgs21_min < vgs_min_v
    let vgs_min_v = vgs21_min
  end
  if vgs12_min < vgs_min_v
    let vgs_min_v = vgs12_min
  end
  if vgs22_min < vgs_min_v
    let vgs_min_v = vgs22_min
  end
  print vclamp_v vgs_min_v vpeak_v idut_a
end
.endc
.end
