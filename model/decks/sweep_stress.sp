* model sweep: every path under the 100 ns stress at one current
.include @ROOT@/benches/stress.spice
.include @MODEL@
.option method=gear reltol=1e-4
.param istress=@ISTRESS@

* As benches/paths.sp: 50 ohm x I + 5 V open circuit. In each copy the floating ground
* goes to the grounded pin and every other pin to its own domain's ground, through 1 Mohm.

* p11: VDD1 to VSS1
n11 p11_vdd1 p11_vss1 p11_vdd2 p11_vss2 norquad_fit
xz11 p11_vdd1 0 zap_tlp amp={50 * istress + 5}
vg11 p11_vss1 0 0
rf11a p11_vss2 p11_vss1 1meg
rf11b p11_vdd2 p11_vss2 1meg

* p12: VDD1 to VSS2
n12 p12_vdd1 p12_vss1 p12_vdd2 p12_vss2 norquad_fit
xz12 p12_vdd1 0 zap_tlp amp={50 * istress + 5}
vg12 p12_vss2 0 0
rf12a p12_vss1 p12_vss2 1meg
rf12b p12_vdd2 p12_vss2 1meg

* p22: VDD2 to VSS2
n22 p22_vdd1 p22_vss1 p22_vdd2 p22_vss2 norquad_fit
xz22 p22_vdd2 0 zap_tlp amp={50 * istress + 5}
vg22 p22_vss2 0 0
rf22a p22_vss1 p22_vss2 1meg
rf22b p22_vdd1 p22_vss1 1meg

* p21: VDD2 to VSS1
n21 p21_vdd1 p21_vss1 p21_vdd2 p21_vss2 norquad_fit
xz21 p21_vdd2 0 zap_tlp amp={50 * istress + 5}
vg21 p21_vss1 0 0
rf21a p21_vss2 p21_vss1 1meg
rf21b p21_vdd1 p21_vss1 1meg

* pgg: VSS1 to VSS2, between the grounds
ngg pgg_vdd1 pgg_vss1 pgg_vdd2 pgg_vss2 norquad_fit
xzgg pgg_vss1 0 zap_tlp amp={50 * istress + 5}
vggg pgg_vss2 0 0
rfgga pgg_vdd1 pgg_vss1 1meg
rfggb pgg_vdd2 pgg_vss2 1meg

.control
pre_osdi @OSDI@
set num_threads=1
save v(xz11.src) v(p11_vdd1) v(p11_vss1) v(xz12.src) v(p12_vdd1) v(p12_vss2)
+ v(xz22.src) v(p22_vdd2) v(p22_vss2) v(xz21.src) v(p21_vdd2) v(p21_vss1)
+ v(xzgg.src) v(pgg_vss1) v(pgg_vss2)
* every node starts at 0 V
tran 10p 120n uic

* highest voltage across each path and lowest current through it, 20 to 100 ns
let vcl = v(p11_vdd1) - v(p11_vss1)
let idut = (v(xz11.src) - v(p11_vdd1)) / 50
meas tran vclamp_p11_v max vcl from=20n to=100n
meas tran idut_p11_a min idut from=20n to=100n
let vcl = v(p12_vdd1) - v(p12_vss2)
let idut = (v(xz12.src) - v(p12_vdd1)) / 50
meas tran vclamp_p12_v max vcl from=20n to=100n
meas tran idut_p12_a min idut from=20n to=100n
let vcl = v(p22_vdd2) - v(p22_vss2)
let idut = (v(xz22.src) - v(p22_vdd2)) / 50
meas tran vclamp_p22_v max vcl from=20n to=100n
meas tran idut_p22_a min idut from=20n to=100n
let vcl = v(p21_vdd2) - v(p21_vss1)
let idut = (v(xz21.src) - v(p21_vdd2)) / 50
meas tran vclamp_p21_v max vcl from=20n to=100n
meas tran idut_p21_a min idut from=20n to=100n
let vcl = v(pgg_vss1) - v(pgg_vss2)
let idut = (v(xzgg.src) - v(pgg_vss1)) / 50
meas tran vclamp_pgg_v max vcl from=20n to=100n
meas tran idut_pgg_a min idut from=20n to=100n
print vclamp_p11_v idut_p11_a vclamp_p12_v idut_p12_a vclamp_p22_v idut_p22_a
print vclamp_p21_v idut_p21_a vclamp_pgg_v idut_pgg_a
.endc
.end
