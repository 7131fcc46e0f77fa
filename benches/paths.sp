* paths: every clamp path at 0.25, 1 and 2 A, 100 ns stress with a 10 ns rise, all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

* Every path's open-circuit amplitude is 50 ohm x the stress current + 5 V, and the control
* block steps the current. In each copy the floating ground goes to the grounded pin and
* every other pin to its own domain's ground, through 1 Mohm.
.param istress = 1

* p11: VDD1 to VSS1
x11 p11_vdd1 p11_vss1 p11_vdd2 p11_vss2 norquad
xz11 p11_vdd1 0 zap_tlp amp={50 * istress + 5}
vg11 p11_vss1 0 0
rf11a p11_vss2 p11_vss1 1meg
rf11b p11_vdd2 p11_vss2 1meg

* p12: VDD1 to VSS2
x12 p12_vdd1 p12_vss1 p12_vdd2 p12_vss2 norquad
xz12 p12_vdd1 0 zap_tlp amp={50 * istress + 5}
vg12 p12_vss2 0 0
rf12a p12_vss1 p12_vss2 1meg
rf12b p12_vdd2 p12_vss2 1meg

* p22: VDD2 to VSS2
x22 p22_vdd1 p22_vss1 p22_vdd2 p22_vss2 norquad
xz22 p22_vdd2 0 zap_tlp amp={50 * istress + 5}
vg22 p22_vss2 0 0
rf22a p22_vss1 p22_vss2 1meg
rf22b p22_vdd1 p22_vss1 1meg

* p21: VDD2 to VSS1
x21 p21_vdd1 p21_vss1 p21_vdd2 p21_vss2 norquad
xz21 p21_vdd2 0 zap_tlp amp={50 * istress + 5}
vg21 p21_vss1 0 0
rf21a p21_vss2 p21_vss1 1meg
rf21b p21_vdd1 p21_vss1 1meg

* pgg: VSS1 to VSS2, between the grounds
xgg pgg_vdd1 pgg_vss1 pgg_vdd2 pgg_vss2 norquad
xzgg pgg_vss1 0 zap_tlp amp={50 * istress + 5}
vggg pgg_vss2 0 0
rfgga pgg_vdd1 pgg_vss1 1meg
rfggb pgg_vdd2 pgg_vss2 1meg

.control
set num_threads=1
set currents = ( 0.25 1 2 )
set tags = ( "0p25a" "1a" "2a" )
let k = 0
foreach i $currents
  let k = k + 1
  set tag = "$tags[$&k]"
  alterparam istress = $i
  reset

  * reset reloads the circuit, so the saves, model changes and stops follow it
  save v(xz11.src) v(p11_vdd1) v(p11_vss1) v(xz12.src) v(p12_vdd1) v(p12_vss2)
+ v(xz22.src) v(p22_vdd2) v(p22_vss2) v(xz21.src) v(p21_vdd2) v(p21_vss1)
+ v(xzgg.src) v(pgg_vss1) v(pgg_vss2)

  * isolbox solver knees (isolbox.spice)
  foreach dut x11 x12 x22 x21 xgg
    foreach knee $isolbox_knees
      altermod {$dut}.{$knee} fc=$isolbox_fc
    end
  end

  * A path whose zapped pin passes BVDSS (5.3 V at least, kit process specification) has
  * failed, and past it the kit's models stall the solver for every copy. The run then stops,
  * and every figure at that current is taken over the run so far, from 0 s, where every
  * current reads near zero and the failing copy's voltage is above 5.3 V.
  stop when v(p11_vdd1) > 5.3
  stop when v(p12_vdd1) > 5.3
  stop when v(p22_vdd2) > 5.3
  stop when v(p21_vdd2) > 5.3
  stop when v(pgg_vss1) > 5.3

  * every rail and inner node starts at 0 V
  tran 10p 120n uic
  let tend = time[length(time) - 1]
  let w0 = 20e-9
  let w1 = 100e-9
  if tend < 119.9e-9
    let w0 = 0
    let w1 = tend
    let t_bvdss_{$tag}_ns = tend * 1e9
    print t_bvdss_{$tag}_ns
  end

  * highest voltage across each path and lowest current through it
  let vcl = v(p11_vdd1) - v(p11_vss1)
  let idut = (v(xz11.src) - v(p11_vdd1)) / 50
  meas tran vclamp_p11_{$tag}_v max vcl from=$&w0 to=$&w1
  meas tran idut_p11_{$tag}_a min idut from=$&w0 to=$&w1
  let vcl = v(p12_vdd1) - v(p12_vss2)
  let idut = (v(xz12.src) - v(p12_vdd1)) / 50
  meas tran vclamp_p12_{$tag}_v max vcl from=$&w0 to=$&w1
  meas tran idut_p12_{$tag}_a min idut from=$&w0 to=$&w1
  let vcl = v(p22_vdd2) - v(p22_vss2)
  let idut = (v(xz22.src) - v(p22_vdd2)) / 50
  meas tran vclamp_p22_{$tag}_v max vcl from=$&w0 to=$&w1
  meas tran idut_p22_{$tag}_a min idut from=$&w0 to=$&w1
  let vcl = v(p21_vdd2) - v(p21_vss1)
  let idut = (v(xz21.src) - v(p21_vdd2)) / 50
  meas tran vclamp_p21_{$tag}_v max vcl from=$&w0 to=$&w1
  meas tran idut_p21_{$tag}_a min idut from=$&w0 to=$&w1
  let vcl = v(pgg_vss1) - v(pgg_vss2)
  let idut = (v(xzgg.src) - v(pgg_vss1)) / 50
  meas tran vclamp_pgg_{$tag}_v max vcl from=$&w0 to=$&w1
  meas tran idut_pgg_{$tag}_a min idut from=$&w0 to=$&w1

  * Each name is measured once, so a failed measure leaves no older value behind and
  * its print is an error that voids the run.
  print vclamp_p11_{$tag}_v idut_p11_{$tag}_a vclamp_p12_{$tag}_v idut_p12_{$tag}_a
  print vclamp_p22_{$tag}_v idut_p22_{$tag}_a vclamp_p21_{$tag}_v idut_p21_{$tag}_a
  print vclamp_pgg_{$tag}_v idut_pgg_{$tag}_a
end
.endc
.end
