* letgo on the model: 1 A from VDD1 to VSS2 held for 100 ns, then falling linearly to zero over 1 us, all unpowered, as benches/letgo.sp
.include @MODEL@
.option method=gear reltol=1e-4

nm vdd1 vss1 vdd2 vss2 norquad_fit

* 55 V open circuit behind 50 ohm: the 1 A stress, whose current then falls slowly; VSS2
* grounded, VSS1 to it and VDD2 to its own ground through 1 Mohm
vz src 0 pwl(0 0 12.5n 55 100n 55 1.1u 0)
rz src vdd1 50
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
pre_osdi @OSDI@
set num_threads=1
save v(src) v(vdd1) v(vss1) v(vss2) v(nm#vor) v(nm#trig)
* past BVDSS (5.3 V at least) the run stops, as the bench's does, and its figures are taken
* over the run so far
stop when v(vdd1) > 5.3
tran 100p 1.5u 0 2n uic
let tend = time[length(time) - 1]

* G2 over VSS2, the driver's law rebuilt from the card (model/norquad.va has no gate node)
let vorg2 = v(nm#vor) - v(vss2)
let d2 = @K@ * vorg2 - @VTN@
let trip2 = @VTN@ + (d2 + abs(d2)) / 2 + @VW@ * ln(1 + exp(-abs(d2) / @VW@))
let sp2 = (vorg2 + abs(vorg2)) / 2 + @VW@ * ln(1 + exp(-abs(vorg2) / @VW@))
let g2s = sp2 * 0.5 * (1 + tanh((v(nm#trig) - v(vss2) - trip2) / @VS@))
meas tran t_on when g2s=1 rise=1
* a gate that never falls below 1 V again (the rail passed BVDSS first) lets go at the run's end
let fallen = (g2s lt 1) * (time gt t_on)
if mean(fallen) > 0
  meas tran t_off when g2s=1 fall=1
else
  let t_off = tend
end
let ontime_ns = (t_off - t_on) * 1e9

* re-fires: G2 rising through 1 V again after it first let go
let up = g2s gt 1
let n = length(up)
let late = time gt t_off
let step = (up[1,n-1] - up[0,n-2]) * late[1,n-1]
let rising = step gt 0
let refires = mean(rising) * length(rising)

* rail after the hold, against the 1 A clamp voltage within it
let vcl = v(vdd1) - v(vss2)
meas tran vclamp_v max vcl from=20n to=100n
meas tran vrail_after_v max vcl from=100n to=$&tend
let rise_over_v = vrail_after_v - vclamp_v
let tend_ns = tend * 1e9
print ontime_ns refires vrail_after_v vclamp_v rise_over_v tend_ns
.endc
.end
