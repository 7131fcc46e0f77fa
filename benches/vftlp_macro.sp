* vftlp_macro: the extracted macro under the 1 A, 5 ns cross stress with a 200 ps rise, the drawn buses' rails at its pins
.include ../build/layout/norquad_pins.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

* the macro as drawn (signoff supplies its extracted netlist), each pin through its rail
xdut vdd1 vss1 vdd2 vss2 norquad
xpins vdd1p vss1p vdd2p vss2p vdd1 vss1 vdd2 vss2 norquad_pins
* the isolated p-well's junctions, which extraction leaves out, at the drawn size
xwell vss2 vdd2 vss1 norquad_well

* 1 A: 50 ohm x 1 A + the 6.0 V row limit = 56 V open circuit, into the VDD1 pin
xz vdd1p 0 zap_vf amp=56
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
* every rail and inner node starts at 0 V
tran 1p 8n uic
let vcl = v(vdd1p) - v(vss2p)
meas tran vpeak_v max vcl from=0 to=8n
let idut = (v(xz.src) - v(vdd1p)) / 50
meas tran idut_a min idut from=1n to=5n
print vpeak_v idut_a
.endc
.end
