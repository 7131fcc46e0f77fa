* gnddiode_v: each ground diode leaf alone under a 1 A, 100 ns stress into its conducting direction
.include stress.spice
.option method=gear reltol=1e-4

* two circuits that share only the reference: the zapped pin of each leaf is its drain
* norquad_gnddiode_vss1: VSS2 zapped, VSS1 grounded
xvss1 0 d1 norquad_gnddiode_vss1
* norquad_gnddiode_vss2: VSS1 zapped, VSS2 grounded
xvss2 d2 0 norquad_gnddiode_vss2

* 1 A: 50 ohm x 1 A + the 5.0 V receiver limit = 55 V open circuit, into each drain
xz1 d1 0 zap_tlp amp=55
xz2 d2 0 zap_tlp amp=55

.control
set num_threads=1
save v(xz1.src) v(xz2.src) v(d1) v(d2)
* Past BVDSS (5.3 V at least, kit process specification) a leaf has failed and the models
* stall: the run stops there, and both leaves' figures come from the run so far.
stop when v(d1) > 5.3
stop when v(d2) > 5.3
* every node starts at 0 V
tran 10p 120n uic
let tend = time[length(time) - 1]
let w0 = 20e-9
let w1 = 100e-9
if tend < 119.9e-9
  let w0 = 0
  let w1 = tend
  let t_bvdss_ns = tend * 1e9
  print t_bvdss_ns
end

* voltage across each leaf, and the current it carried
meas tran vss1_v max v(d1) from=$&w0 to=$&w1
meas tran vss2_v max v(d2) from=$&w0 to=$&w1
let i1 = (v(xz1.src) - v(d1)) / 50
let i2 = (v(xz2.src) - v(d2)) / 50
meas tran vss1_a min i1 from=$&w0 to=$&w1
meas tran vss2_a min i2 from=$&w0 to=$&w1
print vss1_v vss2_v vss1_a vss2_a
.endc
.end
