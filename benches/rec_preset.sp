* rec_preset: 1 A from VDD1 to VSS2 with VOR preset to 3.6 V (as after a power-down that
* left VOR charged), recorded outside the specification
.include ../cells/norquad.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

xdut vdd1 vss1 vdd2 vss2 norquad

* 1 A: 50 ohm x 1 A + the 5.0 V row limit = 55 V open circuit, into VDD1
xz vdd1 0 zap_tlp amp=55
* VSS2 is the grounded pin; the floating ground VSS1 goes to it, VDD2 to its own ground
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

* The preset: VOR held at 3.6 V, the highest supply of the specification, in the operating
* point (no uic), so the n-wells, the detector's C (3.6 V across, TRIG at 0 V), inverter 1's
* outputs (at VOR) and the gates (off) all start in the state a charged VOR leaves behind.
* Set with uic instead, the wells' inner nodes start at 0 V and share VOR's charge down to
* 3.2 V at once. The hold is released at 0 s, when the zap starts: the cross pair, its gates
* on the 0 V rails, starts bleeding VOR into VDD1 and VDD2 at the same instant. Note that the
* rails are not both at 0 V at 0 s: in the operating point the held VOR drives one supply to
* about 3.5 V through the cross pair and leaves the other near 0 V. The cross pair is
* bistable here, so which one depends on the solver (both are printed below).
.ic v(xdut.vor)=3.6

.control
set num_threads=1
save v(xz.src) v(vdd1) v(vdd2) v(vss2) v(xdut.vor) v(xdut.trig) v(xdut.g1) v(xdut.g2)
+ v(xdut.s11) v(xdut.s21) v(xdut.s12) v(xdut.s22)
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* Past 6 V drain-source the hv transistors' impact ionisation takes over and the solver
* stalls; the kit has no breakdown or snapback model, and BVDSS is 5.3 V at least, so a
* clamp still unfired there has failed: the analysis stops at VDD1 = 6 V (VSS2 is 0 V).
stop when v(vdd1) > 6
tran 10p 120n
let vor0_v = v(xdut.vor)[0]
let vdd1_0_v = v(vdd1)[0]
let vdd2_0_v = v(vdd2)[0]
let tend = time[length(time) - 1]
let vcl = v(vdd1) - v(vss2)
* gate-source voltage of each BigFET at its own terminals
let vgs11 = v(xdut.g1) - v(xdut.s11)
let vgs21 = v(xdut.g1) - v(xdut.s21)
let vgs12 = v(xdut.g2) - v(xdut.s12)
let vgs22 = v(xdut.g2) - v(xdut.s22)
if tend < 119n
  * the clamp let VDD1 pass 6 V: when it passed BVDSS, and how far the detector had got
  meas tran t_bv when vcl=5.3 rise=1
  let tbv_ns = t_bv * 1e9
  meas tran vor_bv_v find v(xdut.vor) at=$&t_bv
  meas tran trig_bv_v find v(xdut.trig) at=$&t_bv
  meas tran vgs12_bv_v find vgs12 at=$&t_bv
  echo "Error: VDD1 passed 6 V before the clamp fired; figures at BVDSS (5.3 V) follow"
  print tbv_ns vor_bv_v trig_bv_v vgs12_bv_v vor0_v vdd1_0_v vdd2_0_v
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
  * the preset must have taken, else no figure is printed and the run fails
  if vor0_v > 3.5
    print vclamp_v vgs_min_v vpeak_v idut_a vor0_v vdd1_0_v vdd2_0_v
  else
    echo "Error: VOR did not start at its 3.6 V preset"
  end
end
.endc
.end
