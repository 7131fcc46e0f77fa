* model sweep: power-up of one domain at a time, 0 to 3.6 V in a given ramp time
.include @MODEL@
.option method=gear reltol=1e-4
.param tramp=@TRAMP@

* As benches/ramp.sp: two copies, each supply behind 2 ohm, both grounds at 0 V
*   na: VDD1 ramps, VDD2 held at 0 V
*   nb: VDD2 ramps, VDD1 held at 0 V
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

.control
pre_osdi @OSDI@
set num_threads=1
save i(va1) i(vb2) v(na#vor) v(na#trig) v(nb#vor) v(nb#trig)
let tend = 1e-6 + @TRAMP@
let tstop = tend + 20e-6
let tstep = @TRAMP@ / 100
if tstep > 20e-9
  let tstep = 20e-9
end
* every node starts at 0 V, as the supplies do
tran $&tstep $&tstop uic
let t0 = 1e-6
let t10 = tend + 10e-6

* current drawn from the ramped supply, peak over the ramp and 10 us after
let ia = -i(va1)
let ib = -i(vb2)
meas tran pa max ia from=$&t0 to=$&t10
meas tran pb max ib from=$&t0 to=$&t10
* settle: the highest current 10 to 20 us after the ramp's end
meas tran sa max ia from=$&t10 to=$&tstop
meas tran sb max ib from=$&t10 to=$&tstop

* Fired or not: the highest BigFET gate voltage, which the transistors give too
* (benches/ramp_time.sp), so the two compare directly. The model has no gate node. Its gate
*   softplus(VOR) s((TRIG - smax(k VOR, vtn)) / vs), every knee smoothed over vw,
* is rebuilt here from the card and must follow model/norquad.va.
let spa = (v(na#vor) + abs(v(na#vor))) / 2 + @VW@ * ln(1 + exp(-abs(v(na#vor)) / @VW@))
let spb = (v(nb#vor) + abs(v(nb#vor))) / 2 + @VW@ * ln(1 + exp(-abs(v(nb#vor)) / @VW@))
let da = @K@ * v(na#vor) - @VTN@
let db = @K@ * v(nb#vor) - @VTN@
let tripa = @VTN@ + (da + abs(da)) / 2 + @VW@ * ln(1 + exp(-abs(da) / @VW@))
let tripb = @VTN@ + (db + abs(db)) / 2 + @VW@ * ln(1 + exp(-abs(db) / @VW@))
let ga = spa * 0.5 * (1 + tanh((v(na#trig) - tripa) / @VS@))
let gb = spb * 0.5 * (1 + tanh((v(nb#trig) - tripb) / @VS@))
meas tran vdd1_gate_v max ga from=$&t0 to=$&tstop
meas tran vdd2_gate_v max gb from=$&t0 to=$&tstop

let vdd1_peak_ma = 1e3 * pa
let vdd2_peak_ma = 1e3 * pb
let vdd1_settle_ua = 1e6 * sa
let vdd2_settle_ua = 1e6 * sb
print vdd1_peak_ma vdd1_settle_ua vdd1_gate_v
print vdd2_peak_ma vdd2_settle_ua vdd2_gate_v
.endc
.end
