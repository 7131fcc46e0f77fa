* rec_injector: the VSS1 ground diode's VSS2 n+ as an injector under the 200 ps cross zap, all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

* norquad_gnddiode_vss1 sits in the VSS1 substrate with its drain (VSS2) n+. While VSS1 rides
* above VSS2 that n+ to substrate junction is forward biased: the channel is off (gate on
* VSS2), so what the leaf carries from VSS1 to VSS2 is the junction's current, the electrons
* it injects into the substrate. The figure is that current, read in the leaf's VSS1 strap.
xdut vdd1 vss1 vdd2 vss2 norquad

* 1 A: 56 V open circuit behind 50 ohm, into VDD1
xz vdd1 0 zap_vf amp=56
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
set num_threads=1
save v(vss1) v(vss2) @r.xdut.xgd1.xrgs1.r1[i]
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
tran 1p 8n uic
let rise = v(vss1) - v(vss2)
meas tran vss1_rise_v max rise from=0 to=8n
let inject = @r.xdut.xgd1.xrgs1.r1[i]
meas tran inject_a max inject from=0 to=8n
meas tran inject_late_a find inject at=4n
print vss1_rise_v inject_a inject_late_a
.endc
.end
