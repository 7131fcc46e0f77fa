* rec_vor_well: vftlp_cross with an estimate of the VOR n-wells' junction to the substrate, all unpowered
.include ../cells/norquad.spice
.include isolbox.spice
.include stress.spice
.option method=gear reltol=1e-4

* Neither the kit's PMOS model nor the extraction carries an n-well's junction to the
* substrate. The kit's nearest model is the isolbox's n-well and nBuLay to substrate diode
* (ddnwpsub), which stands here for the steering pair's well (185 x 112 um, its outer ring
* included) and each driver's PMOS half (106.5 x 22.7 um), all over the VSS1 substrate.
xdut vdd1 vss1 vdd2 vss2 norquad
xwsteer xdut.vor vss1 ddnwpsub w=185u l=112u
xwdrv1 xdut.vor vss1 ddnwpsub w=106.5u l=22.7u
xwdrv2 xdut.vor vss1 ddnwpsub w=106.5u l=22.7u

* 1 A: 56 V open circuit behind 50 ohm, into VDD1
xz vdd1 0 zap_vf amp=56
vg vss2 0 0
rf1 vss1 vss2 1meg
rf2 vdd2 vss2 1meg

.control
set num_threads=1
save v(vdd1) v(vss2) v(xdut.vor) v(xdut.vdd1b)
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
tran 1p 8n uic
let vcl = v(vdd1) - v(vss2)
meas tran vpeak_v max vcl from=0 to=8n
let drop = v(xdut.vdd1b) - v(xdut.vor)
meas tran vor_drop_v max drop from=0 to=5.25n
print vpeak_v vor_drop_v
.endc
.end
