* model against transistors: the 1 A cross-domain stress on the whole clamp and on the model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/norquad.spice
.include @ROOT@/benches/isolbox.spice
.include @ROOT@/benches/stress.spice
.include @MODEL@
.option method=gear reltol=1e-4

* as benches/tlp_cross.sp: 55 V behind 50 ohm into VDD1, VSS2 grounded, the floating
* ground to it and VDD2 to its own ground through 1 Mohm
xdut x1 xg1 x2 xg2 norquad
xzx x1 0 zap_tlp amp=55
vgx xg2 0 0
rfx1 xg1 xg2 1meg
rfx2 x2 xg2 1meg

nmod m1 mg1 m2 mg2 norquad_fit
xzm m1 0 zap_tlp amp=55
vgm mg2 0 0
rfm1 mg1 mg2 1meg
rfm2 m2 mg2 1meg

.control
pre_osdi @OSDI@
set num_threads=1
save v(x1) v(m1) v(xzx.src) v(xzm.src)
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* past BVDSS no model holds: stop, and the windows below then fail the run
stop when v(x1) > 5.3
stop when v(m1) > 5.3
* every node starts at 0 V
tran 10p 120n uic
meas tran vclamp_xtor_v max v(x1) from=20n to=100n
meas tran vclamp_v max v(m1) from=20n to=100n
let ix = (v(xzx.src) - v(x1)) / 50
let im = (v(xzm.src) - v(m1)) / 50
meas tran idut_xtor_a min ix from=20n to=100n
meas tran idut_a min im from=20n to=100n
print vclamp_xtor_v vclamp_v idut_xtor_a idut_a
.endc
.end
