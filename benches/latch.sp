* latch: a 1 A zap into the unpowered VDD1, then both supplies up to {vdd}/{vdd2} while it is fired
.include ../cells/norquad.spice
.include isolbox.spice
.option method=gear reltol=1e-4

* Two copies of the clamp in one transient, their grounds on the board ground (0 V):
*   xdut: the zap into VDD1, both supplies coming up from 100 to 110 ns while it is fired
*   xref: the same supplies and the same line, no zap (the standby reference)
xdut d_vdd1 0 d_vdd2 0 norquad
xref r_vdd1 0 r_vdd2 0 norquad

* zap, the 1 A source of the stress rows (55 V open circuit behind 50 ohm, 12.5 ns edges)
* After the pulse the generator rests at {vdd}, so the line carries no current once VDD1 is up.
* Resting at 0 V, it would load VDD1 with 72 mA and hold it 0.14 V below {vdd}.
vz d_zap 0 pwl(0 0 12.5n 55 100n 55 112.5n {vdd})
rz d_zap d_vdd1 50
vzr r_zap 0 pwl(0 0 100n 0 112.5n {vdd})
rzr r_zap r_vdd1 50

* supplies, 0 V until 100 ns, up in 10 ns, then held for 20 us
* Each sits behind 2 ohm (regulator output, package and bond wire). Switched off, a supply is
* still 2 ohm to ground, so it takes most of the zap and the clamp carries about 0.4 A at
* 1.3 V, enough to fire it. Powered, a clamp that stays on draws over an ampere through it.
v1 d_src1 0 pwl(0 0 100n 0 110n {vdd})
r1 d_src1 d_vdd1 2
v2 d_src2 0 pwl(0 0 100n 0 110n {vdd2})
r2 d_src2 d_vdd2 2
v1r r_src1 0 pwl(0 0 100n 0 110n {vdd})
r1r r_src1 r_vdd1 2
v2r r_src2 0 pwl(0 0 100n 0 110n {vdd2})
r2r r_src2 r_vdd2 2

.control
set num_threads=1
save i(v1) i(v2) i(vz) i(v1r) i(v2r) i(vzr)
+ v(xdut.g1) v(xdut.g2) v(xdut.s11) v(xdut.s21) v(xdut.s12) v(xdut.s22)
+ v(xref.g1) v(xref.g2) v(xref.s11) v(xref.s21) v(xref.s12) v(xref.s22)
* isolbox solver knees (isolbox.spice)
foreach dut xdut xref
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* every rail and inner node starts at 0 V
tran 1n 20.1u 0 20n uic
let tend = time[length(time) - 1]
if tend < 20.09e-6
  echo "Error: the run ended at $&tend s, before the end of the 20 us hold"
end

* gate-source voltage of each BigFET at its own terminals, the highest of each copy
let vdut = v(xdut.g1) - v(xdut.s11)
let next = v(xdut.g1) - v(xdut.s21)
let vdut = vdut + (next - vdut) * (next gt vdut)
let next = v(xdut.g2) - v(xdut.s12)
let vdut = vdut + (next - vdut) * (next gt vdut)
let next = v(xdut.g2) - v(xdut.s22)
let vdut = vdut + (next - vdut) * (next gt vdut)
let vref = v(xref.g1) - v(xref.s11)
let next = v(xref.g1) - v(xref.s21)
let vref = vref + (next - vref) * (next gt vref)
let next = v(xref.g2) - v(xref.s12)
let vref = vref + (next - vref) * (next gt vref)
let next = v(xref.g2) - v(xref.s22)
let vref = vref + (next - vref) * (next gt vref)
let vgs = vdut + (vref - vdut) * (vref gt vdut)

* The zap must fire the clamp before the supplies come up, or there is nothing to release.
* The 10 ns power-up fires the reference too, so its gates count as well.
meas tran vgs_zap max vdut from=20n to=100n
if vgs_zap < 1
  echo "Error: the zap did not fire the clamp (highest gate-source voltage $&vgs_zap V)"
end

* release: the last time the highest gate falls through 1 V. A gate still at 1 V or more at
* the end has not let go, and the figure is then the whole run.
let vgs_last = vgs[length(vgs) - 1]
let tgates_ns = tend * 1e9
if vgs_last < 1
  meas tran t_release when vgs=1 fall=last
  let tgates_ns = t_release * 1e9
end

* settled figures, last 2 us of the hold
meas tran gate_end_v max vgs from=18.1u to=20.1u
* current from the supplies and the line into each copy
* Both copies were powered up the same way, so the charging of VOR, still creeping up through
* the diode-connected steering PMOS (about 20 nA at 27 C), cancels in the difference. A copy
* ramped up slowly instead still settles its detector here and reads 12 nA high at tt.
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
