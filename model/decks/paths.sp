* model fit: each path on its self-biased gate, at two currents
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/norquad.spice
.include @ROOT@/benches/stress.spice
.option method=gear reltol=1e-4
.param amp=40

* One copy a path: the zapped supply's bus, steering, the detector with both resistors
* on the path's ground, the driver, the path's BigFET and the one that shares its gate
* (drain on the other supply, which floats on 1 Mohm). Rails as in the top netlist.
.subckt selfpath z o gnd rstem=0 rdrain=0 rsource=0 rgnd=0 rostem=0
XRP z zb Rparasitic R={rstem}
XRO o ob Rparasitic R={rostem}
XRG gnd gb Rparasitic R={rgnd}
xsteer zb ob vor gb norquad_steer
xdet vor trig gb gb norquad_detector
xdrv vor trig g gb norquad_driver
XRD zb d Rparasitic R={rdrain}
XRS s gb Rparasitic R={rsource}
xpath d g s norquad_bigfet
XRD2 ob d2 Rparasitic R={rdrain}
XRS2 s2 gb Rparasitic R={rsource}
xshare d2 g s2 norquad_bigfet
.ends selfpath

x11 z11 o11 0 selfpath @RAILS11@
xz11 z11 0 zap_tlp amp={amp}
rf11 o11 0 1meg
x12 z12 o12 0 selfpath @RAILS12@
xz12 z12 0 zap_tlp amp={amp}
rf12 o12 0 1meg
x21 z21 o21 0 selfpath @RAILS21@
xz21 z21 0 zap_tlp amp={amp}
rf21 o21 0 1meg
x22 z22 o22 0 selfpath @RAILS22@
xz22 z22 0 zap_tlp amp={amp}
rf22 o22 0 1meg

.control
set num_threads=1
save v(z11) v(z12) v(z21) v(z22) v(xz11.src) v(xz12.src) v(xz21.src) v(xz22.src)
* 0.75 A, then 1.25 A: 50 ohm x I + about the path's voltage there
* every node starts at 0 V
tran 10p 100n uic
let i11 = (v(xz11.src) - v(z11)) / 50
let i12 = (v(xz12.src) - v(z12)) / 50
let i21 = (v(xz21.src) - v(z21)) / 50
let i22 = (v(xz22.src) - v(z22)) / 50
meas tran lo_i11 avg i11 from=80n to=100n
meas tran lo_v11 avg v(z11) from=80n to=100n
meas tran lo_i12 avg i12 from=80n to=100n
meas tran lo_v12 avg v(z12) from=80n to=100n
meas tran lo_i21 avg i21 from=80n to=100n
meas tran lo_v21 avg v(z21) from=80n to=100n
meas tran lo_i22 avg i22 from=80n to=100n
meas tran lo_v22 avg v(z22) from=80n to=100n
alterparam amp=65.5
reset
tran 10p 100n uic
let i11 = (v(xz11.src) - v(z11)) / 50
let i12 = (v(xz12.src) - v(z12)) / 50
let i21 = (v(xz21.src) - v(z21)) / 50
let i22 = (v(xz22.src) - v(z22)) / 50
meas tran hi_i11 avg i11 from=80n to=100n
meas tran hi_v11 avg v(z11) from=80n to=100n
meas tran hi_i12 avg i12 from=80n to=100n
meas tran hi_v12 avg v(z12) from=80n to=100n
meas tran hi_i21 avg i21 from=80n to=100n
meas tran hi_v21 avg v(z21) from=80n to=100n
meas tran hi_i22 avg i22 from=80n to=100n
meas tran hi_v22 avg v(z22) from=80n to=100n
.endc
.end
