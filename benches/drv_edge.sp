* drv_edge: the driver block under a vf-TLP edge, fed through the steering pair, all unpowered
* One driver, as drv2 is drawn (its two halves spaced across the isolation ring and joined by
* the macro's straps, norquad_driver_spaced in the top netlist), drives two norquad_bigfet
* gates, one drain on the zapped rail and one on the other supply as in the clamp, both
* sources on the ground. Its IN is TRIG of a real norquad_detector, so TRIG follows VOR as in
* the clamp. No isolbox: one ground, no rail resistance.
.include ../cells/norquad.spice
.include stress.spice
.option method=gear reltol=1e-4

xsteer rail vdd2 vor 0 norquad_steer
xdet   vor trig 0 0 norquad_detector
xdrv   vor trig out 0 norquad_driver_spaced
xma    rail out 0 norquad_bigfet
* The other supply's BigFET holds the cross pair's gate down, as in the clamp: on 1 Mohm
* alone the drawn pair's coupling lifts that supply and starves the cross pair.
xmb    vdd2 out 0 norquad_bigfet

* the vf-TLP source: 50 ohm x 1 A + 6.0 V = 56 V open circuit, into the rail
xz rail 0 zap_vf amp=56
* the other, unpowered supply goes to the ground through 1 Mohm
rf2 vdd2 0 1meg

.control
set num_threads=1
save v(rail) v(vor) v(out)
* every node starts at 0 V
tran 1p 3n uic
meas tran vpeak_v max v(rail) from=0 to=3n
* OUT to 2 V above VSS, from the start of the edge
meas tran t_out when v(out)=2 rise=1
let drop = v(rail) - v(vor)
meas tran vor_drop_v max drop from=0 to=3n
* derived from the measure: no figure when it failed
let t_drv_ps = t_out * 1e12
print t_drv_ps vor_drop_v vpeak_v
.endc
.end
