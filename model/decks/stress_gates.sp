* stress on the model: every supply-to-ground path under the 100 ns stress at one current, with the gates
.include @ROOT@/benches/stress.spice
.include @MODEL@
.option method=gear reltol=1e-4
.param istress=@ISTRESS@

* As benches/fire.sp: open circuit 50 ohm x I + the direction's clamp limit (@VSAME@ V same
* domain, @VCROSS@ V cross). In each copy the floating ground goes to the grounded pin and the
* supply not zapped to its own ground, through 1 Mohm.

* p11: VDD1 to VSS1
n11 p11_vdd1 p11_vss1 p11_vdd2 p11_vss2 norquad_fit
xz11 p11_vdd1 0 zap_tlp amp={50 * istress + @VSAME@}
vg11 p11_vss1 0 0
rf11a p11_vss2 p11_vss1 1meg
rf11b p11_vdd2 p11_vss2 1meg

* p12: VDD1 to VSS2
n12 p12_vdd1 p12_vss1 p12_vdd2 p12_vss2 norquad_fit
xz12 p12_vdd1 0 zap_tlp amp={50 * istress + @VCROSS@}
vg12 p12_vss2 0 0
rf12a p12_vss1 p12_vss2 1meg
rf12b p12_vdd2 p12_vss2 1meg

* p22: VDD2 to VSS2
n22 p22_vdd1 p22_vss1 p22_vdd2 p22_vss2 norquad_fit
xz22 p22_vdd2 0 zap_tlp amp={50 * istress + @VSAME@}
vg22 p22_vss2 0 0
rf22a p22_vss1 p22_vss2 1meg
rf22b p22_vdd1 p22_vss1 1meg

* p21: VDD2 to VSS1
n21 p21_vdd1 p21_vss1 p21_vdd2 p21_vss2 norquad_fit
xz21 p21_vdd2 0 zap_tlp amp={50 * istress + @VCROSS@}
vg21 p21_vss1 0 0
rf21a p21_vss2 p21_vss1 1meg
rf21b p21_vdd1 p21_vss1 1meg

.control
pre_osdi @OSDI@
set num_threads=1
save v(xz11.src) v(p11_vdd1) v(p11_vss1) v(p11_vdd2) v(p11_vss2) v(n11#vor) v(n11#trig) v(xz12.src) v(p12_vdd1) v(p12_vss1) v(p12_vdd2) v(p12_vss2) v(n12#vor) v(n12#trig)
+ v(xz22.src) v(p22_vdd1) v(p22_vss1) v(p22_vdd2) v(p22_vss2) v(n22#vor) v(n22#trig) v(xz21.src) v(p21_vdd1) v(p21_vss1) v(p21_vdd2) v(p21_vss2) v(n21#vor) v(n21#trig)
* The model has no breakdown, so a clamp that fails to fire reads above BVDSS (5.3 V at
* least) and fails its row; the run goes on.
* every node starts at 0 V
tran 10p 120n uic

* The model has no gate node: each gate is its driver's law, softplus(VOR) x
* s((TRIG - smax(k VOR, vtn)) / vs) above its own ground, every knee smoothed over vw,
* rebuilt from the card; it must follow model/norquad.va. Each BigFET's source is the lower
* of its two terminals.

* p11: highest voltage across the path and lowest current, 20 to 100 ns, and the
* lowest gate-source voltage of the four BigFETs
let vcl = v(p11_vdd1) - v(p11_vss1)
let idut = (v(xz11.src) - v(p11_vdd1)) / 50
meas tran vclamp_p11_v max vcl from=20n to=100n
meas tran idut_p11_a min idut from=20n to=100n
let vorg = v(n11#vor) - v(p11_vss1)
let d = @K@ * vorg - @VTN@
let trip = @VTN@ + (d + abs(d)) / 2 + @VW@ * ln(1 + exp(-abs(d) / @VW@))
let sp = (vorg + abs(vorg)) / 2 + @VW@ * ln(1 + exp(-abs(vorg) / @VW@))
let g1 = v(p11_vss1) + sp * 0.5 * (1 + tanh((v(n11#trig) - v(p11_vss1) - trip) / @VS@))
let vorg = v(n11#vor) - v(p11_vss2)
let d = @K@ * vorg - @VTN@
let trip = @VTN@ + (d + abs(d)) / 2 + @VW@ * ln(1 + exp(-abs(d) / @VW@))
let sp = (vorg + abs(vorg)) / 2 + @VW@ * ln(1 + exp(-abs(vorg) / @VW@))
let g2 = v(p11_vss2) + sp * 0.5 * (1 + tanh((v(n11#trig) - v(p11_vss2) - trip) / @VS@))
let vgs = g1 - 0.5 * (v(p11_vdd1) + v(p11_vss1) - abs(v(p11_vdd1) - v(p11_vss1)))
let low = vgs
let vgs = g2 - 0.5 * (v(p11_vdd1) + v(p11_vss2) - abs(v(p11_vdd1) - v(p11_vss2)))
let low = low + (vgs - low) * (vgs lt low)
let vgs = g1 - 0.5 * (v(p11_vdd2) + v(p11_vss1) - abs(v(p11_vdd2) - v(p11_vss1)))
let low = low + (vgs - low) * (vgs lt low)
let vgs = g2 - 0.5 * (v(p11_vdd2) + v(p11_vss2) - abs(v(p11_vdd2) - v(p11_vss2)))
let low = low + (vgs - low) * (vgs lt low)
meas tran vgs_min_p11_v min low from=20n to=100n

* p12: highest voltage across the path and lowest current, 20 to 100 ns, and the
* lowest gate-source voltage of the four BigFETs
let vcl = v(p12_vdd1) - v(p12_vss2)
let idut = (v(xz12.src) - v(p12_vdd1)) / 50
meas tran vclamp_p12_v max vcl from=20n to=100n
meas tran idut_p12_a min idut from=20n to=100n
let vorg = v(n12#vor) - v(p12_vss1)
let d = @K@ * vorg - @VTN@
let trip = @VTN@ + (d + abs(d)) / 2 + @VW@ * ln(1 + exp(-abs(d) / @VW@))
let sp = (vorg + abs(vorg)) / 2 + @VW@ * ln(1 + exp(-abs(vorg) / @VW@))
let g1 = v(p12_vss1) + sp * 0.5 * (1 + tanh((v(n12#trig) - v(p12_vss1) - trip) / @VS@))
let vorg = v(n12#vor) - v(p12_vss2)
let d = @K@ * vorg - @VTN@
let trip = @VTN@ + (d + abs(d)) / 2 + @VW@ * ln(1 + exp(-abs(d) / @VW@))
let sp = (vorg + abs(vorg)) / 2 + @VW@ * ln(1 + exp(-abs(vorg) / @VW@))
let g2 = v(p12_vss2) + sp * 0.5 * (1 + tanh((v(n12#trig) - v(p12_vss2) - trip) / @VS@))
let vgs = g1 - 0.5 * (v(p12_vdd1) + v(p12_vss1) - abs(v(p12_vdd1) - v(p12_vss1)))
let low = vgs
let vgs = g2 - 0.5 * (v(p12_vdd1) + v(p12_vss2) - abs(v(p12_vdd1) - v(p12_vss2)))
let low = low + (vgs - low) * (vgs lt low)
let vgs = g1 - 0.5 * (v(p12_vdd2) + v(p12_vss1) - abs(v(p12_vdd2) - v(p12_vss1)))
let low = low + (vgs - low) * (vgs lt low)
let vgs = g2 - 0.5 * (v(p12_vdd2) + v(p12_vss2) - abs(v(p12_vdd2) - v(p12_vss2)))
let low = low + (vgs - low) * (vgs lt low)
meas tran vgs_min_p12_v min low from=20n to=100n

* p22: highest voltage across the path and lowest current, 20 to 100 ns, and the
* lowest gate-source voltage of the four BigFETs
let vcl = v(p22_vdd2) - v(p22_vss2)
let idut = (v(xz22.src) - v(p22_vdd2)) / 50
meas tran vclamp_p22_v max vcl from=20n to=100n
meas tran idut_p22_a min idut from=20n to=100n
let vorg = v(n22#vor) - v(p22_vss1)
let d = @K@ * vorg - @VTN@
let trip = @VTN@ + (d + abs(d)) / 2 + @VW@ * ln(1 + exp(-abs(d) / @VW@))
let sp = (vorg + abs(vorg)) / 2 + @VW@ * ln(1 + exp(-abs(vorg) / @VW@))
let g1 = v(p22_vss1) + sp * 0.5 * (1 + tanh((v(n22#trig) - v(p22_vss1) - trip) / @VS@))
let vorg = v(n22#vor) - v(p22_vss2)
let d = @K@ * vorg - @VTN@
let trip = @VTN@ + (d + abs(d)) / 2 + @VW@ * ln(1 + exp(-abs(d) / @VW@))
let sp = (vorg + abs(vorg)) / 2 + @VW@ * ln(1 + exp(-abs(vorg) / @VW@))
let g2 = v(p22_vss2) + sp * 0.5 * (1 + tanh((v(n22#trig) - v(p22_vss2) - trip) / @VS@))
let vgs = g1 - 0.5 * (v(p22_vdd1) + v(p22_vss1) - abs(v(p22_vdd1) - v(p22_vss1)))
let low = vgs
let vgs = g2 - 0.5 * (v(p22_vdd1) + v(p22_vss2) - abs(v(p22_vdd1) - v(p22_vss2)))
let low = low + (vgs - low) * (vgs lt low)
let vgs = g1 - 0.5 * (v(p22_vdd2) + v(p22_vss1) - abs(v(p22_vdd2) - v(p22_vss1)))
let low = low + (vgs - low) * (vgs lt low)
let vgs = g2 - 0.5 * (v(p22_vdd2) + v(p22_vss2) - abs(v(p22_vdd2) - v(p22_vss2)))
let low = low + (vgs - low) * (vgs lt low)
meas tran vgs_min_p22_v min low from=20n to=100n

* p21: highest voltage across the path and lowest current, 20 to 100 ns, and the
* lowest gate-source voltage of the four BigFETs
let vcl = v(p21_vdd2) - v(p21_vss1)
let idut = (v(xz21.src) - v(p21_vdd2)) / 50
meas tran vclamp_p21_v max vcl from=20n to=100n
meas tran idut_p21_a min idut from=20n to=100n
let vorg = v(n21#vor) - v(p21_vss1)
let d = @K@ * vorg - @VTN@
let trip = @VTN@ + (d + abs(d)) / 2 + @VW@ * ln(1 + exp(-abs(d) / @VW@))
let sp = (vorg + abs(vorg)) / 2 + @VW@ * ln(1 + exp(-abs(vorg) / @VW@))
let g1 = v(p21_vss1) + sp * 0.5 * (1 + tanh((v(n21#trig) - v(p21_vss1) - trip) / @VS@))
let vorg = v(n21#vor) - v(p21_vss2)
let d = @K@ * vorg - @VTN@
let trip = @VTN@ + (d + abs(d)) / 2 + @VW@ * ln(1 + exp(-abs(d) / @VW@))
let sp = (vorg + abs(vorg)) / 2 + @VW@ * ln(1 + exp(-abs(vorg) / @VW@))
let g2 = v(p21_vss2) + sp * 0.5 * (1 + tanh((v(n21#trig) - v(p21_vss2) - trip) / @VS@))
let vgs = g1 - 0.5 * (v(p21_vdd1) + v(p21_vss1) - abs(v(p21_vdd1) - v(p21_vss1)))
let low = vgs
let vgs = g2 - 0.5 * (v(p21_vdd1) + v(p21_vss2) - abs(v(p21_vdd1) - v(p21_vss2)))
let low = low + (vgs - low) * (vgs lt low)
let vgs = g1 - 0.5 * (v(p21_vdd2) + v(p21_vss1) - abs(v(p21_vdd2) - v(p21_vss1)))
let low = low + (vgs - low) * (vgs lt low)
let vgs = g2 - 0.5 * (v(p21_vdd2) + v(p21_vss2) - abs(v(p21_vdd2) - v(p21_vss2)))
let low = low + (vgs - low) * (vgs lt low)
meas tran vgs_min_p21_v min low from=20n to=100n

print vclamp_p11_v idut_p11_a vgs_min_p11_v vclamp_p12_v idut_p12_a vgs_min_p12_v
print vclamp_p22_v idut_p22_a vgs_min_p22_v vclamp_p21_v idut_p21_a vgs_min_p21_v
.endc
.end
