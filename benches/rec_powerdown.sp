* rec_powerdown: 1 A from VDD1 to VSS2, 10 us after both domains went down from 3.3 V to
* 0 V in 1 us, recorded outside the specification
.include ../cells/norquad.spice
.include isolbox.spice
.option method=gear reltol=1e-4

xdut vdd1 vss1 vdd2 vss2 norquad

* Both domains come up from 0 V in 10 us, settle for 20 us at 3.3 V, and go down to 0 V in
* 1 us (30 to 31 us), each supply behind 1 ohm, VSS1 held at the VSS2 ground behind 1 ohm.
* At 32 us the supplies and the VSS1 tie are disconnected and the stress line is connected,
* so the pins carry the stress terminations; the zap starts at 41 us, 10 us after the rails
* reached 0 V.
vs1 p1 0 pwl(0 0 10u 3.3 30u 3.3 31u 0)
vs2 p2 0 pwl(0 0 10u 3.3 30u 3.3 31u 0)
vsw ctl 0 pwl(0 1 32u 1 32.01u 0)
vzc ctlz 0 pwl(0 0 32u 0 32.01u 1)
s1 p1 vdd1 ctl 0 ssup
s2 p2 vdd2 ctl 0 ssup
sg vss1 vss2 ctl 0 ssup
* supply impedance 1 ohm; open, 1 Tohm
.model ssup sw vt=0.5 vh=0 ron=1 roff=1e12

* Stress: 50 ohm x 1 A + the 5.0 V row limit = 55 V open circuit behind 50 ohm;
* 0 to full in 12.5 ns (10 ns from 10 to 90 %), full until 100 ns, down in 12.5 ns.
vz src 0 pwl(0 0 41u 0 41.0125u 55 41.1u 55 41.1125u 0)
rz src zl 50
sz zl vdd1 ctlz 0 sline
.model sline sw vt=0.5 vh=0 ron=1m roff=1e12
* VSS2 is the grounded pin; the floating ground VSS1 goes to it, VDD2 to its own ground
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
set num_threads=1
save v(src) v(vdd1) v(vss2) v(xdut.vor) v(xdut.trig) v(xdut.g1) v(xdut.g2)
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
* every rail and inner node starts at 0 V, before the power-up
tran 1n 41.12u 0 20n uic
let tend = time[length(time) - 1]
* VOR just before the zap: after the power-down the cross pair bleeds it to about one
* threshold above the rails
meas tran vor_before_v find v(xdut.vor) at=41u
meas tran trig_before_v find v(xdut.trig) at=41u
* powered and settled, before the power-down
meas tran vor_on_v find v(xdut.vor) at=29u
let vcl = v(vdd1) - v(vss2)
let vgs11 = v(xdut.g1) - v(xdut.s11)
let vgs21 = v(xdut.g1) - v(xdut.s21)
let vgs12 = v(xdut.g2) - v(xdut.s12)
let vgs22 = v(xdut.g2) - v(xdut.s22)
if tend < 41.119u
  meas tran t_bv when vcl=5.3 rise=1 from=41u
  let tbv_ns = (t_bv - 41u) * 1e9
  meas tran vgs12_bv_v find vgs12 at=$&t_bv
  echo "Error: VDD1 passed 6 V before the clamp fired; figures at BVDSS (5.3 V) follow"
  print vor_before_v tbv_ns vgs12_bv_v vor_on_v
else
  * the zap's time frame: 20 to 100 ns after its start at 41 us
  meas tran vclamp_v max vcl from=41.02u to=41.1u
  meas tran vpeak_v max vcl from=41u to=41.1125u
  let idut = (v(src) - v(vdd1)) / 50
  meas tran idut_a min idut from=41.02u to=41.1u
  meas tran vgs11_min min vgs11 from=41.02u to=41.1u
  meas tran vgs21_min min vgs21 from=41.02u to=41.1u
  meas tran vgs12_min min vgs12 from=41.02u to=41.1u
  meas tran vgs22_min min vgs22 from=41.02u to=41.1u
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
  print vor_before_v vclamp_v vgs_min_v vpeak_v idut_a trig_before_v vor_on_v
end
.endc
.end
