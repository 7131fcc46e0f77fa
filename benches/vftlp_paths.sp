* vftlp_paths: every clamp path under the 1 A, 5 ns pulse with a 250 ps rise (200 ps from 10 to 90 %), all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

* 1 A: 50 ohm x 1 A + 6.0 V = 56 V open circuit, as vftlp_cross. In each copy the floating
* ground goes to the grounded pin and every other pin to its own domain's ground, through
* 1 Mohm.

* p11: VDD1 to VSS1
x11 p11_vdd1 p11_vss1 p11_vdd2 p11_vss2 norquad
xz11 p11_vdd1 0 zap_vf amp=56
vg11 p11_vss1 0 0
rf11a p11_vss2 p11_vss1 1meg
rf11b p11_vdd2 p11_vss2 1meg

* p12: VDD1 to VSS2, the cross path of vftlp_cross
x12 p12_vdd1 p12_vss1 p12_vdd2 p12_vss2 norquad
xz12 p12_vdd1 0 zap_vf amp=56
vg12 p12_vss2 0 0
rf12a p12_vss1 p12_vss2 1meg
rf12b p12_vdd2 p12_vss2 1meg

* p22: VDD2 to VSS2
x22 p22_vdd1 p22_vss1 p22_vdd2 p22_vss2 norquad
xz22 p22_vdd2 0 zap_vf amp=56
vg22 p22_vss2 0 0
rf22a p22_vss1 p22_vss2 1meg
rf22b p22_vdd1 p22_vss1 1meg

* p21: VDD2 to VSS1
x21 p21_vdd1 p21_vss1 p21_vdd2 p21_vss2 norquad
xz21 p21_vdd2 0 zap_vf amp=56
vg21 p21_vss1 0 0
rf21a p21_vss2 p21_vss1 1meg
rf21b p21_vdd1 p21_vss1 1meg

* pgg: VSS1 to VSS2, between the grounds
xgg pgg_vdd1 pgg_vss1 pgg_vdd2 pgg_vss2 norquad
xzgg pgg_vss1 0 zap_vf amp=56
vggg pgg_vss2 0 0
rfgga pgg_vdd1 pgg_vss1 1meg
rfggb pgg_vdd2 pgg_vss2 1meg

.control
set num_threads=1
save v(xz11.src) v(p11_vdd1) v(p11_vss1) v(xz12.src) v(p12_vdd1) v(p12_vss2)
+ v(xz22.src) v(p22_vdd2) v(p22_vss2) v(xz21.src) v(p21_vdd2) v(p21_vss1)
+ v(xzgg.src) v(pgg_vss1) v(pgg_vss2)

* isolbox solver knees (isolbox.spice)
foreach dut x11 x12 x22 x21 xgg
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end

* every rail and inner node starts at 0 V
tran 1p 8n uic

* peak across each path, and the lowest current through it once the gates are up
let vcl = v(p11_vdd1) - v(p11_vss1)
let idut = (v(xz11.src) - v(p11_vdd1)) / 50
meas tran vpeak_p11_v max vcl from=0 to=8n
meas tran idut_p11_a min idut from=1n to=5n
let vcl = v(p12_vdd1) - v(p12_vss2)
let idut = (v(xz12.src) - v(p12_vdd1)) / 50
meas tran vpeak_p12_v max vcl from=0 to=8n
meas tran idut_p12_a min idut from=1n to=5n
let vcl = v(p22_vdd2) - v(p22_vss2)
let idut = (v(xz22.src) - v(p22_vdd2)) / 50
meas tran vpeak_p22_v max vcl from=0 to=8n
meas tran idut_p22_a min idut from=1n to=5n
let vcl = v(p21_vdd2) - v(p21_vss1)
let idut = (v(xz21.src) - v(p21_vdd2)) / 50
meas tran vpeak_p21_v max vcl from=0 to=8n
meas tran idut_p21_a min idut from=1n to=5n
let vcl = v(pgg_vss1) - v(pgg_vss2)
let idut = (v(xzgg.src) - v(pgg_vss1)) / 50
meas tran vpeak_pgg_v max vcl from=0 to=8n
meas tran idut_pgg_a min idut from=1n to=5n
print vpeak_p11_v idut_p11_a vpeak_p12_v idut_p12_a vpeak_p22_v idut_p22_a
print vpeak_p21_v idut_p21_a vpeak_pgg_v idut_pgg_a
.endc
.end
