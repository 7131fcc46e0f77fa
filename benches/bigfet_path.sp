* bigfet_path: one norquad_bigfet under a 1 A, 100 ns stress, its gate driven as in the clamp
.include stress.spice
.option method=gear reltol=1e-4

xdut d g 0 norquad_bigfet

* gate net: inverter 2's pull-up PMOS (source and body on the drain rail, gate on S, on
* while the rail is up) and the second BigFET that shares the gate in the clamp
xmp g 0 d d sg13_hv_pmos w=2000u l=0.4u ng=100 m=1
xload 0 g 0 norquad_bigfet

* 1 A: 50 ohm x 1 A + the 5.0 V cross row limit = 55 V open circuit, into D
xz d 0 zap_tlp amp=55

.control
set num_threads=1
save v(xz.src) v(d) v(g)
* Past BVDSS (5.3 V at least, kit process specification) the path has failed and the
* models stall: the run stops there, and the figures come from the run so far.
stop when v(d) > 5.3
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
meas tran vpath_v max v(d) from=$&w0 to=$&w1
let idut = (v(xz.src) - v(d)) / 50
meas tran idut_a min idut from=$&w0 to=$&w1
meas tran vg_min_v min v(g) from=$&w0 to=$&w1
print vpath_v idut_a vg_min_v
.endc
.end
