* tlp_macro: the extracted macro under the 1 A cross stress, the drawn buses' rails at its pins
.include ../build/layout/norquad_pins.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

* the macro as drawn (signoff supplies its extracted netlist), each pin through its rail
xdut vdd1 vss1 vdd2 vss2 norquad
xpins vdd1p vss1p vdd2p vss2p vdd1 vss1 vdd2 vss2 norquad_pins
* the isolated p-well's junctions, which extraction leaves out, at the drawn size
xwell vss2 vdd2 vss1 norquad_well

* 1 A: 50 ohm x 1 A + the 5.0 V row limit = 55 V open circuit, into the VDD1 pin
xz vdd1p 0 zap_tlp amp=55
* VSS2 is the grounded pin; the floating ground VSS1 goes to it, VDD2 to its own ground
vg vss2p 0 0
rf1 vss1p vss2p 1meg
rf2 vdd2p vss2p 1meg

.control
set num_threads=1
save v(xz.src) v(vdd1p) v(vss2p)
* isolbox solver knees (isolbox.spice)
foreach dut xwell
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* past BVDSS (5.3 V at least, kit process specification) the run stops, and the figures
* come from the run so far, where they fail the row
stop when v(vdd1p) > 5.3
* every rail and inner node starts at 0 V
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
let vcl = v(vdd1p) - v(vss2p)
meas tran vclamp_v max vcl from=$&w0 to=$&w1
let idut = (v(xz.src) - v(vdd1p)) / 50
meas tran idut_a min idut from=$&w0 to=$&w1
print vclamp_v idut_a
.endc
.end
