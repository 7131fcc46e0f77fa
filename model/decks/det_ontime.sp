* det_ontime on the model: 1 A from VDD1 to VSS2 held for 2 us, all unpowered, as benches/det_ontime.sp
.include @MODEL@
.option method=gear reltol=1e-4

nm vdd1 vss1 vdd2 vss2 norquad_fit

* the 1 A source of the stress rows, held for 2 us; VSS2 grounded, VSS1 to it and VDD2 to
* its own ground through 1 Mohm
vz src 0 pwl(0 0 12.5n 55 2u 55 2.0125u 0)
rz src vdd1 50
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
pre_osdi @OSDI@
set num_threads=1
save v(src) v(vdd1) v(vss1) v(vss2) v(nm#vor) v(nm#trig)
* every node starts at 0 V; 10 ns steps at most, as the bench
tran 100p 2u 0 10n uic
let tend = time[length(time) - 1]

* The model has no gate node: each gate is its driver's law, softplus(VOR) x
* s((TRIG - smax(k VOR, vtn)) / vs) above its own ground, every knee smoothed over vw,
* rebuilt here from the card; it must follow model/norquad.va.
let vorg1 = v(nm#vor) - v(vss1)
let vorg2 = v(nm#vor) - v(vss2)
let d1 = @K@ * vorg1 - @VTN@
let d2 = @K@ * vorg2 - @VTN@
let trip1 = @VTN@ + (d1 + abs(d1)) / 2 + @VW@ * ln(1 + exp(-abs(d1) / @VW@))
let trip2 = @VTN@ + (d2 + abs(d2)) / 2 + @VW@ * ln(1 + exp(-abs(d2) / @VW@))
let sp1 = (vorg1 + abs(vorg1)) / 2 + @VW@ * ln(1 + exp(-abs(vorg1) / @VW@))
let sp2 = (vorg2 + abs(vorg2)) / 2 + @VW@ * ln(1 + exp(-abs(vorg2) / @VW@))
let g1s = sp1 * 0.5 * (1 + tanh((v(nm#trig) - v(vss1) - trip1) / @VS@))
let g2s = sp2 * 0.5 * (1 + tanh((v(nm#trig) - v(vss2) - trip2) / @VS@))

* the bench's trip: half of VOR (the drivers are unskewed), both on the 0 V node
let trip = v(nm#trig) - 0.5 * v(nm#vor)
meas tran t_trip when trip=0 fall=1 from=15n
let g2_held = 0
if g2s[length(g2s) - 1] < 1
  meas tran t_g2off when g2s=1 fall=1 from=15n
else
  let t_g2off = tend
  let g2_held = 1
end
meas tran t_g1off when g1s=1 fall=1 from=15n

* TRIG above the mean of the two grounds; the model has no ground buses, so the pins
let tx = v(nm#trig) - 0.5 * (v(vss1) + v(vss2))
meas tran tx1 find tx at=40n
meas tran tx2 find tx at=120n
meas tran trig40_v find v(nm#trig) at=40n
meas tran trig120_v find v(nm#trig) at=120n
meas tran vor40_v find v(nm#vor) at=40n
let idut = (v(src) - v(vdd1)) / 50
meas tran idut_a min idut from=20n to=100n
let ontime_ns = t_trip * 1e9
if t_g2off < t_trip
  let ontime_ns = t_g2off * 1e9
end
let trip_ns = t_trip * 1e9
let g2off_ns = t_g2off * 1e9
let g1off_ns = t_g1off * 1e9
let vcl = v(vdd1) - v(vss2)
meas tran vhold_v max vcl from=20n to=$&t_trip
if tx2 > 0
  if tx1 > tx2
    let tau_ns = (120 - 40) / ln(tx1 / tx2)
  end
end
print ontime_ns tau_ns trip_ns g2off_ns g2_held g1off_ns vhold_v trig40_v trig120_v vor40_v idut_a
.endc
.end
