* det_ontime: the detector's on-time in the whole clamp, 1 A from VDD1 to VSS2, all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.option method=gear reltol=1e-4

xdut vdd1 vss1 vdd2 vss2 norquad

* Stress: the 1 A source of the stress rows (55 V open circuit behind 50 ohm, 12.5 ns edge),
* held for 2 us instead of 100 ns: the 100 ns stress ends long before TRIG decays, so it would
* read the pulse width, not the detector. The on-time is the time the clamp holds 1 A at its
* clamp voltage before inverter 1 trips; past the trip the clamp lets go and re-fires.
vz src 0 pwl(0 0 12.5n 55 2u 55 2.0125u 0)
rz src vdd1 50
* VSS2 is the grounded pin; the floating ground VSS1 goes to it, VDD2 to its own ground
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
set num_threads=1
save v(src) v(vdd1) v(vss1) v(vss2) v(xdut.vor) v(xdut.trig) v(xdut.g1) v(xdut.g2) v(xdut.vss1b) v(xdut.vss2b)
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* Past the on-time the stretched stress drives the clamp into a limit cycle of about 1 GHz
* (clamp voltage -> VOR -> C -> TRIG -> both inverters -> gate: the loop's own delay makes it
* ring), which the solver crawls through in picosecond steps: the analysis stops once G2 has
* fallen below 1 V, the last figure it needs (G2 is read against VSS2, the 0 V node). G2
* starts at 0 V, so the first halt waits for it to fire, the second for it to let go.
stop when v(xdut.g2) > 1.5
* every rail and inner node starts at 0 V; 10 ns steps at most, so the decay is well sampled
tran 100p 2u 0 10n uic
delete all
stop when v(xdut.g2) < 1
resume
* inverter 1's trip: half of VOR (the driver is unskewed), while VOR sits at the clamp voltage
let trip = v(xdut.trig) - 0.5 * v(xdut.vor)
meas tran t_trip when trip=0 fall=1 from=15n
* the gate drive collapses: G2 falls below 1 V over its own ground. With the hold and the
* slow gate release G2 can stay up to the end of the 2 us run; the fall time is then the run's
* end, a lower bound, and g2_held says so.
let g2s = v(xdut.g2) - v(vss2)
let tend = time[length(time) - 1]
let g2_held = 0
if g2s[length(g2s) - 1] < 1
  meas tran t_g2off when g2s=1 fall=1 from=15n
else
  let t_g2off = tend
  let g2_held = 1
end
* driver 1 sits on the floating VSS1, which the ground diodes lift while the clamp carries
* 1 A: its inverter 1 sees less of TRIG and lets G1 go first (M11 and M21 drop out)
let g1s = v(xdut.g1) - v(vss1)
meas tran t_g1off when g1s=1 fall=1 from=15n
* TRIG is read above the mean of the two ground buses (the floating VSS1 rides up while the
* clamp carries 1 A). With the drivers' holds it falls towards about 0.4 VOR, not towards the
* grounds, so tau_ns below is an apparent decay time, longer than the R-C time constant.
let tx = v(xdut.trig) - 0.5 * (v(xdut.vss1b) + v(xdut.vss2b))
* two points after the edge's overshoot has settled and before the earliest trip (ff_hot)
meas tran tx1 find tx at=40n
meas tran tx2 find tx at=120n
meas tran trig40_v find v(xdut.trig) at=40n
meas tran trig120_v find v(xdut.trig) at=120n
meas tran vor40_v find v(xdut.vor) at=40n
let idut = (v(src) - v(vdd1)) / 50
meas tran idut_a min idut from=20n to=100n
* on-time: the earlier of the two (TRIG at half of VOR, gate drive below 1 V)
let ontime_ns = t_trip * 1e9
if t_g2off < t_trip
  let ontime_ns = t_g2off * 1e9
end
let trip_ns = t_trip * 1e9
let g2off_ns = t_g2off * 1e9
let g1off_ns = t_g1off * 1e9
* the clamp voltage while the detector holds: as TRIG nears the trip, inverter 2's output
* sags below VOR and the clamp voltage creeps up before the gates collapse
let vcl = v(vdd1) - v(vss2)
meas tran vhold_v max vcl from=20n to=$&t_trip
* the fit needs both points above the asymptote; else tau_ns stays unset and the run fails
if tx2 > 0
  if tx1 > tx2
    let tau_ns = (120 - 40) / ln(tx1 / tx2)
  end
end
print ontime_ns tau_ns trip_ns g2off_ns g2_held g1off_ns vhold_v trig40_v trig120_v vor40_v idut_a
.endc
.end
