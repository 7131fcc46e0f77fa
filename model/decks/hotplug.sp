* hot plug on the model: 0 to 3.6 V in a given ramp time behind 2 ohm, on one domain and on both together
.include @MODEL@
.option method=gear reltol=1e-4
.param tramp=@TRAMP@

* Three copies, every supply behind 2 ohm, both grounds at 0 V:
*   na: VDD1 ramps, VDD2 held at 0 V
*   nb: VDD2 ramps, VDD1 held at 0 V
*   nc: both ramp together
* The ramp starts at 1 us and goes to 3.6 V, the highest supply the ramp rows use.
na a_vdd1 0 a_vdd2 0 norquad_fit
va1 a_src1 0 pwl(0 0 1u 0 {1u + tramp} 3.6)
ra1 a_src1 a_vdd1 2
va2 a_src2 0 0
ra2 a_src2 a_vdd2 2
nb b_vdd1 0 b_vdd2 0 norquad_fit
vb1 b_src1 0 0
rb1 b_src1 b_vdd1 2
vb2 b_src2 0 pwl(0 0 1u 0 {1u + tramp} 3.6)
rb2 b_src2 b_vdd2 2
nc c_vdd1 0 c_vdd2 0 norquad_fit
vc1 c_src1 0 pwl(0 0 1u 0 {1u + tramp} 3.6)
rc1 c_src1 c_vdd1 2
vc2 c_src2 0 pwl(0 0 1u 0 {1u + tramp} 3.6)
rc2 c_src2 c_vdd2 2

.control
pre_osdi @OSDI@
set num_threads=1
save i(va1) i(vb2) i(vc1) i(vc2) v(na#vor) v(na#trig) v(nb#vor) v(nb#trig) v(nc#vor) v(nc#trig)
let tend = 1e-6 + @TRAMP@
let t10 = tend + 10e-6
let tsb = tend + 120e-6
let tstop = tend + 140e-6
let tstep = @TRAMP@ / 100
if tstep > 20e-9
  let tstep = 20e-9
end
* every node starts at 0 V, as the supplies do
tran $&tstep $&tstop uic
let t0 = 1e-6

* current drawn from the ramped supplies: the peak over the ramp and 10 us after; the settle
* excess, the highest current from 10 us after the ramp to the run's end less the standby
* average over its last 20 us (both windows hold the standby, so it never reads negative)
let ia = -i(va1)
let ib = -i(vb2)
let ic = -(i(vc1) + i(vc2))
meas tran pa max ia from=$&t0 to=$&t10
meas tran pb max ib from=$&t0 to=$&t10
meas tran pc max ic from=$&t0 to=$&t10
meas tran la max ia from=$&t10 to=$&tstop
meas tran lb max ib from=$&t10 to=$&tstop
meas tran lc max ic from=$&t10 to=$&tstop
meas tran sa avg ia from=$&tsb to=$&tstop
meas tran sb avg ib from=$&tsb to=$&tstop
meas tran sc avg ic from=$&tsb to=$&tstop

* Fired or not: the highest BigFET gate voltage over the ramp and 10 us after. Both grounds
* are at 0 V, so each gate is its BigFETs' gate-source voltage. The model has no gate node:
* softplus(VOR) s((TRIG - smax(k VOR, vtn)) / vs), every knee smoothed over vw, rebuilt here
* from the card; it must follow model/norquad.va.
let spa = (v(na#vor) + abs(v(na#vor))) / 2 + @VW@ * ln(1 + exp(-abs(v(na#vor)) / @VW@))
let spb = (v(nb#vor) + abs(v(nb#vor))) / 2 + @VW@ * ln(1 + exp(-abs(v(nb#vor)) / @VW@))
let spc = (v(nc#vor) + abs(v(nc#vor))) / 2 + @VW@ * ln(1 + exp(-abs(v(nc#vor)) / @VW@))
let da = @K@ * v(na#vor) - @VTN@
let db = @K@ * v(nb#vor) - @VTN@
let dc = @K@ * v(nc#vor) - @VTN@
let tripa = @VTN@ + (da + abs(da)) / 2 + @VW@ * ln(1 + exp(-abs(da) / @VW@))
let tripb = @VTN@ + (db + abs(db)) / 2 + @VW@ * ln(1 + exp(-abs(db) / @VW@))
let tripc = @VTN@ + (dc + abs(dc)) / 2 + @VW@ * ln(1 + exp(-abs(dc) / @VW@))
let ga = spa * 0.5 * (1 + tanh((v(na#trig) - tripa) / @VS@))
let gb = spb * 0.5 * (1 + tanh((v(nb#trig) - tripb) / @VS@))
let gc = spc * 0.5 * (1 + tanh((v(nc#trig) - tripc) / @VS@))
meas tran vdd1_gate_v max ga from=$&t0 to=$&t10
meas tran vdd2_gate_v max gb from=$&t0 to=$&t10
meas tran both_gate_v max gc from=$&t0 to=$&t10
meas tran vor_both_v find v(nc#vor) at=$&t10

let vdd1_peak_ma = 1e3 * pa
let vdd2_peak_ma = 1e3 * pb
let both_peak_ma = 1e3 * pc
let vdd1_settle_ua = 1e6 * (la - sa)
let vdd2_settle_ua = 1e6 * (lb - sb)
let both_settle_ua = 1e6 * (lc - sc)
print vdd1_peak_ma vdd1_settle_ua vdd1_gate_v
print vdd2_peak_ma vdd2_settle_ua vdd2_gate_v
print both_peak_ma both_settle_ua both_gate_v vor_both_v
.endc
.end
