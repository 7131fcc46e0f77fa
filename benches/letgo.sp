* letgo: 1 A from VDD1 to VSS2 held for 100 ns, then falling linearly to zero over 1 us, all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.option method=gear reltol=1e-4

xdut vdd1 vss1 vdd2 vss2 norquad

* 55 V open circuit behind 50 ohm: the 1 A stress, whose current then falls slowly
vz src 0 pwl(0 0 12.5n 55 100n 55 1.1u 0)
rz src vdd1 50
* VSS2 is the grounded pin; the floating ground VSS1 goes to it, VDD2 to its own ground
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
set num_threads=1
save v(src) v(vdd1) v(vss1) v(vss2) v(xdut.g1) v(xdut.g2) v(xdut.trig) v(xdut.vor)
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* A rail past BVDSS (5.3 V at least) has failed, and the kit's models stall there: the run
* stops and its figures are taken over the run so far.
stop when v(vdd1) > 5.3
tran 100p 1.5u 0 2n uic
let tend = time[length(time) - 1]

* gate drive of the direct path, M12: G2 over VSS2
let g2s = v(xdut.g2) - v(vss2)
meas tran t_on when g2s=1 rise=1
meas tran t_off when g2s=1 fall=1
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
