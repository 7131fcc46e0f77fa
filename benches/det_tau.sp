* det_tau: the detector's TRIG decay after a step of VOR, its next stage powered and idle
* The next stage is the clamp's: two drivers from their drawn halves, joined as norquad_driver
* in cells/norquad.spice, each on the gates of two BigFETs, all supplied from VOR.
.option method=gear reltol=1e-4

xdut vor trig 0 0 norquad_detector

xdrv1n vor trig n1 g1 0 norquad_driver_nmos
xdrv1p vor trig n1 g1 norquad_driver_pmos
xdrv2n vor trig n2 g2 0 norquad_driver_nmos
xdrv2p vor trig n2 g2 norquad_driver_pmos
xm11 vor g1 0 norquad_bigfet
xm21 vor g1 0 norquad_bigfet
xm12 vor g2 0 norquad_bigfet
xm22 vor g2 0 norquad_bigfet

* VOR settles at the supply, then steps 0.5 V higher, linear in 12.5 ns (10 ns from 10 to
* 90 %) through 50 ohm. A step from 0 V fires the drivers, whose holds then pull TRIG up
* and whose BigFETs, drains on VOR, clamp it; half a volt keeps TRIG under inverter 1's
* NMOS threshold, so the holds stay on the grounded OUT.
vs src 0 pwl(0 {vdd} 12.5n {vdd + 0.5})
rs src vor 50

.control
set num_threads=1
save v(vor) v(trig) v(g1) v(g2)
* from the settled operating point, drivers idle
tran 100p 400n 0 2n
meas tran trig_peak_v max v(trig) from=0 to=100n
* Two points well after the edge. TRIG stays far below inverter 1's trip, so no Miller
* plateau bends the decay.
meas tran trig30_v find v(trig) at=30n
meas tran trig110_v find v(trig) at=110n
meas tran out1_v max v(g1) from=0 to=110n
meas tran out2_v max v(g2) from=0 to=110n
let out_max_v = out1_v
if out2_v > out1_v
  let out_max_v = out2_v
end
* tau_ns stays unset, and the run fails, unless both points were read, TRIG decays and
* the drivers stayed off (OUT under 0.2 V, the gates-off level of the ramp rows)
if trig30_v > trig110_v
  if trig110_v > 0
    if out_max_v < 0.2
      let tau_ns = (110 - 30) / ln(trig30_v / trig110_v)
    end
  end
end
print tau_ns trig_peak_v trig30_v trig110_v out_max_v
.endc
.end
