* on-time on the model: TRIG above inverter 1's trip under the 1 A source held, VDD1 to VSS2, all unpowered
.include @MODEL@
.option method=gear reltol=1e-4

nm vdd1 vss1 vdd2 vss2 norquad_fit

* The 1 A source of the stress rows (55 V behind 50 ohm, 12.5 ns edge), held, as
* benches/det_ontime.sp holds it: once a 100 ns stress ends, VDD1 falls and the cross pair
* takes VOR down with it, which ends any on-time with the pulse. VSS2 grounded, the floating
* ground to it and VDD2 to its own ground through 1 Mohm.
vz src 0 pwl(0 0 12.5n 55 5u 55)
rz src vdd1 50
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
pre_osdi @OSDI@
set num_threads=1
save v(vdd1) v(vss1) v(vss2) v(nm#vor) v(nm#trig)
* Once the clamp lets go under the held current, VDD1 climbs past BVDSS (5.3 V at least),
* where no model holds: the run stops there, after the figure it needs.
stop when v(vdd1) > 5.3
* every node starts at 0 V; 10 ns steps at most
tran 1n 5u 0 10n uic
let tend = time[length(time) - 1]

* Inverter 1 of the driver on the grounded pin (drv2): its trip smax(k VOR, vtn) above VSS2,
* smoothed over vw, rebuilt from the card; it must follow model/norquad.va.
let vorg = v(nm#vor) - v(vss2)
let d = @K@ * vorg - @VTN@
let trip = @VTN@ + (d + abs(d)) / 2 + @VW@ * ln(1 + exp(-abs(d) / @VW@))
let above = v(nm#trig) - v(vss2) - trip

* The on-time runs from the stress's start until TRIG first falls below the trip after
* 20 ns, past the edge. TRIG below it at 20 ns means no on-time; still above at the run's
* end, the run's length, a lower bound that ontime_held marks.
meas tran above20_v find above at=20n
let ontime_held = 0
if above20_v <= 0
  let ontime_ns = 0
else
  if above[length(above) - 1] > 0
    let ontime_ns = tend * 1e9
    let ontime_held = 1
  else
    meas tran t_end when above=0 fall=1 from=20n
    let ontime_ns = t_end * 1e9
  end
end
meas tran vor_v find v(nm#vor) at=200n
print ontime_ns ontime_held above20_v vor_v
.endc
.end
