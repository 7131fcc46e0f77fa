* rec_stem_l: vftlp_cross with the pad stems' inductance in series with each pin, all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

* Each pad stem is TopMetal2, 60 um long and 20 um wide (3 um thick): a straight bar's partial
* self-inductance 2e-7 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l] gives 27 pH. The stems
* belong to the macro's top level, which is not drawn; cells/norquad.spice carries only their
* resistance, so the bench puts the inductance in series with each pin.
.param lstem = 27p

xdut vdd1 vss1 vdd2 vss2 norquad
lp1 vdd1p vdd1 {lstem}
lp2 vdd2p vdd2 {lstem}
lg1 vss1p vss1 {lstem}
lg2 vss2p vss2 {lstem}

* 1 A: 56 V open circuit behind 50 ohm, into the VDD1 pad
xz vdd1p 0 zap_vf amp=56
vg vss2p 0 0
rf1 vss1p vss2p 1meg
rf2 vdd2p vss2p 1meg

.control
set num_threads=1
save v(vdd1p) v(vss2p) v(vdd1) v(vss2)
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
tran 1p 8n uic
* at the pads, as a tester sees it, and at the macro's pins
let vpad = v(vdd1p) - v(vss2p)
let vpin = v(vdd1) - v(vss2)
meas tran vpeak_v max vpad from=0 to=8n
meas tran vpin_v max vpin from=0 to=8n
print vpeak_v vpin_v
.endc
.end
