* tlp2a_cross: 2 A, 100 ns stress with a 10 ns rise, VDD1 zapped, VSS2 grounded, all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

xdut vdd1 vss1 vdd2 vss2 norquad

* 2 A: 50 ohm x 2 A + the 6.0 V row limit = 106 V open circuit, into VDD1
xz vdd1 0 zap_tlp amp=106
* VSS2 is the grounded pin; the floating ground VSS1 goes to it, VDD2 to its own ground
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
set num_threads=1
save v(xz.src) v(vdd1) v(vss2)
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* every rail and inner node starts at 0 V
tran 10p 120n uic
let vcl = v(vdd1) - v(vss2)
meas tran vclamp_v max vcl from=20n to=100n
let idut = (v(xz.src) - v(vdd1)) / 50
meas tran idut_a min idut from=20n to=100n
print vclamp_v idut_a
.endc
.end
