* latch on the model: a 1 A zap into the unpowered VDD1, then both supplies up to {vdd}/{vdd2} while it is fired, as benches/latch.sp
.include @MODEL@
.option method=gear reltol=1e-4
.param vdd=@VDD@ vdd2=@VDD2@

* Two copies, their grounds on the board ground (0 V):
*   nd: the zap into VDD1, both supplies coming up from 100 to 110 ns while it is fired
*   nr: the same supplies and the same line, no zap (the standby reference)
nd d_vdd1 0 d_vdd2 0 norquad_fit
nr r_vdd1 0 r_vdd2 0 norquad_fit

* zap, the 1 A source of the stress rows, resting at {vdd} after the pulse
vz d_zap 0 pwl(0 0 12.5n 55 100n 55 112.5n {vdd})
rz d_zap d_vdd1 50
vzr r_zap 0 pwl(0 0 100n 0 112.5n {vdd})
rzr r_zap r_vdd1 50

* supplies behind 2 ohm, 0 V until 100 ns, up in 10 ns, then held for 20 us
v1 d_src1 0 pwl(0 0 100n 0 110n {vdd})
r1 d_src1 d_vdd1 2
v2 d_src2 0 pwl(0 0 100n 0 110n {vdd2})
r2 d_src2 d_vdd2 2
v1r r_src1 0 pwl(0 0 100n 0 110n {vdd})
r1r r_src1 r_vdd1 2
v2r r_src2 0 pwl(0 0 100n 0 110n {vdd2})
r2r r_src2 r_vdd2 2

.control
pre_osdi @OSDI@
set num_threads=1
save i(v1) i(v2) i(vz) i(v1r) i(v2r) i(vzr) v(nd#vor) v(nd#trig) v(nr#vor) v(nr#trig)
* every node starts at 0 V
tran 1n 20.1u 0 20n uic
let tend = time[length(time) - 1]
if tend < 20.09e-6
  echo "Error: the run ended at $&tend s, before the end of the 20 us hold"
end

* Gates from the driver's law, rebuilt from the card (model/norquad.va has no gate node).
* Both grounds are at 0 V and no supply goes below them, so G1 = G2 is every BigFET's
* gate-source voltage in each copy.
let d = @K@ * v(nd#vor) - @VTN@
let trip = @VTN@ + (d + abs(d)) / 2 + @VW@ * ln(1 + exp(-abs(d) / @VW@))
let sp = (v(nd#vor) + abs(v(nd#vor))) / 2 + @VW@ * ln(1 + exp(-abs(v(nd#vor)) / @VW@))
let vdut = sp * 0.5 * (1 + tanh((v(nd#trig) - trip) / @VS@))
let d = @K@ * v(nr#vor) - @VTN@
let trip = @VTN@ + (d + abs(d)) / 2 + @VW@ * ln(1 + exp(-abs(d) / @VW@))
let sp = (v(nr#vor) + abs(v(nr#vor))) / 2 + @VW@ * ln(1 + exp(-abs(v(nr#vor)) / @VW@))
let vref = sp * 0.5 * (1 + tanh((v(nr#trig) - trip) / @VS@))
let vgs = vdut + (vref - vdut) * (vref gt vdut)

* the zap must fire the clamp before the supplies come up
meas tran vgs_zap max vdut from=20n to=100n
if vgs_zap < 1
  echo "Error: the zap did not fire the clamp (highest gate-source voltage $&vgs_zap V)"
end

* release: the last time the highest gate falls through 1 V; a gate still at 1 V or more at
* the end has not let go, and the figure is then the whole run
let vgs_last = vgs[length(vgs) - 1]
let tgates_ns = tend * 1e9
if vgs_last < 1
  meas tran t_release when vgs=1 fall=last
  let tgates_ns = t_release * 1e9
end

* settled figures, last 2 us of the hold
meas tran gate_end_v max vgs from=18.1u to=20.1u
let idut = -(i(v1) + i(v2) + i(vz))
let iref = -(i(v1r) + i(v2r) + i(vzr))
meas tran ipeak_a max idut from=100n to=20.1u
let iexcess = idut - iref
meas tran iexcess_max max iexcess from=18.1u to=20.1u
meas tran iref_avg avg iref from=18.1u to=20.1u
let excess_na = 1e9 * iexcess_max
let standby_na = 1e9 * iref_avg
print tgates_ns gate_end_v excess_na standby_na ipeak_a
.endc
.end
