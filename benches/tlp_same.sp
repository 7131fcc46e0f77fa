* tlp_same: 1 A, 100 ns stress with a 10 ns rise, VDD1 zapped, VSS1 grounded, all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

xdut vdd1 vss1 vdd2 vss2 norquad

* 1 A: 50 ohm x 1 A + the 4.5 V row limit = 54.5 V open circuit, into VDD1
xz vdd1 0 zap_tlp amp=54.5
* VSS1 is the grounded pin; the floating ground VSS2 goes to it, VDD2 to its own ground
vg vss1 0 0
rf1 vss2 vss1 1meg
rf2 vdd2 vss2 1meg

.control
set num_threads=1
save v(xz.src) v(vdd1) v(vss1)
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* A clamp that lets VDD1 pass BVDSS (5.3 V at least, kit process specification) has failed:
* no model here carries breakdown, and past it the kit's models stall the solver. The run
* stops there, and every figure is then taken over the run so far, where it fails its row.
stop when v(vdd1) > 5.3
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
let vcl = v(vdd1) - v(vss1)
meas tran vclamp_v max vcl from=$&w0 to=$&w1
let idut = (v(xz.src) - v(vdd1)) / 50
meas tran idut_a min idut from=$&w0 to=$&w1
print vclamp_v idut_a
.endc
.end
