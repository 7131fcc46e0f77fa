* rec_neighbour: 1 A from VDD1 to VSS2 while the neighbour domain is powered (VDD2 at 3.0 V,
* then at 3.6 V), recorded outside the specification
.include ../cells/norquad.spice
.include isolbox.spice
.option method=gear reltol=1e-4

xdut vdd1 vss1 vdd2 vss2 norquad

* The neighbour's supply: 0 to its level in 10 us, behind 1 ohm, and held; the zap starts
* at 30 us, 20 us after the ramp, when TRIG is back at its grounds and VOR sits at VDD2.
* First run at 3.0 V; the second run alters the ramp to 3.6 V.
vn2 p2 vss2 pwl(0 0 10u 3.0)
rn2 p2 vdd2 1

* Stress: 50 ohm x 1 A + the 5.0 V row limit = 55 V open circuit behind 50 ohm;
* 0 to full in 12.5 ns (10 ns from 10 to 90 %), full until 100 ns, down in 12.5 ns.
vz src 0 pwl(0 0 30u 0 30.0125u 55 30.1u 55 30.1125u 0)
rz src vdd1 50
* VSS2 is the grounded pin; the floating ground VSS1 goes to it
vg vss2 0 0
rf1 vss1 vss2 1meg

.control
set num_threads=1
save v(src) v(vdd1) v(vdd2) v(p2) v(vss2) v(xdut.vor) v(xdut.trig) v(xdut.g1) v(xdut.g2)
+ v(xdut.s11) v(xdut.s21) v(xdut.s12) v(xdut.s22)
let k = 0
while k < 2
  if k > 0
    reset
    alter @vn2[pwl] = [ 0 0 10u 3.6 ]
  end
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
  * every rail and inner node starts at 0 V, before VDD2's power-up
  tran 1n 30.12u 0 20n uic
  delete all
  let tend = time[length(time) - 1]
  * the powered state just before the zap
  meas tran vor_before find v(xdut.vor) at=30u
  meas tran vdd2_before find v(vdd2) at=30u
  let vcl = v(vdd1) - v(vss2)
  let vgs11 = v(xdut.g1) - v(xdut.s11)
  let vgs21 = v(xdut.g1) - v(xdut.s21)
  let vgs12 = v(xdut.g2) - v(xdut.s12)
  let vgs22 = v(xdut.g2) - v(xdut.s22)
  if tend < 30.119u
    meas tran t_bv when vcl=5.3 rise=1 from=30u
    let tbv_ns = (t_bv - 30u) * 1e9
    meas tran vgs12_bv find vgs12 at=$&t_bv
    echo "Error: VDD1 passed 6 V before the clamp fired; figures at BVDSS (5.3 V) follow"
    if k = 0
      let tbv_ns_n30 = tbv_ns
      let vgs12_bv_v_n30 = vgs12_bv
      let vor_before_v_n30 = vor_before
      print tbv_ns_n30 vgs12_bv_v_n30 vor_before_v_n30
    else
      let tbv_ns_n36 = tbv_ns
      let vgs12_bv_v_n36 = vgs12_bv
      let vor_before_v_n36 = vor_before
      print tbv_ns_n36 vgs12_bv_v_n36 vor_before_v_n36
    end
  else
    * the zap's time frame: 20 to 100 ns after its start at 30 us
    meas tran vclamp max vcl from=30.02u to=30.1u
    meas tran vpeak max vcl from=30u to=30.1125u
    let idut = (v(src) - v(vdd1)) / 50
    meas tran idut_min min idut from=30.02u to=30.1u
    * the neighbour's supply current, into the clamp through M22 once the gates fire
    let isup = v(p2) - v(vdd2)
    meas tran isup_max max isup from=30u to=30.1125u
    meas tran vgs11_min min vgs11 from=30.02u to=30.1u
    meas tran vgs21_min min vgs21 from=30.02u to=30.1u
    meas tran vgs12_min min vgs12 from=30.02u to=30.1u
    meas tran vgs22_min min vgs22 from=30.02u to=30.1u
    let vgs_min = vgs11_min
    if vgs21_min < vgs_min
      let vgs_min = vgs21_min
    end
    if vgs12_min < vgs_min
      let vgs_min = vgs12_min
    end
    if vgs22_min < vgs_min
      let vgs_min = vgs22_min
    end
    if k = 0
      let vclamp_v_n30 = vclamp
      let vgs_min_v_n30 = vgs_min
      let vpeak_v_n30 = vpeak
      let idut_a_n30 = idut_min
      let isup_a_n30 = isup_max
      let vor_before_v_n30 = vor_before
      let vdd2_before_v_n30 = vdd2_before
      print vclamp_v_n30 vgs_min_v_n30 vpeak_v_n30 idut_a_n30 isup_a_n30 vor_before_v_n30 vdd2_before_v_n30
    else
      let vclamp_v_n36 = vclamp
      let vgs_min_v_n36 = vgs_min
      let vpeak_v_n36 = vpeak
      let idut_a_n36 = idut_min
      let isup_a_n36 = isup_max
      let vor_before_v_n36 = vor_before
      let vdd2_before_v_n36 = vdd2_before
      print vclamp_v_n36 vgs_min_v_n36 vpeak_v_n36 idut_a_n36 isup_a_n36 vor_before_v_n36 vdd2_before_v_n36
    end
  end
  let k = k + 1
end
.endc
.end
