* standby: total supply current with both domains powered at {vdd}/{vdd2}, from a settled transient
.include ../cells/norquad.spice
.include isolbox.spice

xdut vdd1 0 vdd2 0 norquad

* Both supplies ramp together over 10 us (1 to 11 us) and then hold, each behind 2 ohm
* (regulator output, package and bond wire): nA of leakage drop nothing across it, and a
* clamp that fired would still pull amperes through it.
v1 src1 0 pwl(0 0 1u 0 11u {vdd})
r1 src1 vdd1 2
v2 src2 0 pwl(0 0 1u 0 11u {vdd2})
r2 src2 vdd2 2

.control
set num_threads=1
save i(v1) i(v2)
* isolbox solver knees (isolbox.spice)
foreach dut xdut
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end
* every rail and inner node starts at 0 V, as the supplies do. With both supplies equal,
* the cross-coupled steering PMOS are off and VOR is charged only by the diode-connected
* pair in subthreshold: it creeps up logarithmically (at typical, 0.32 V below the supplies
* at the ramp's end, 0.10 V after 1 ms), and its charging current, about C(VOR) n Vt / t,
* adds to the leakage (twice the leakage at 100 us, 1.5 % at 1 ms, under 0.1 % at 3 ms).
* Hence the late window, 3 to 4 ms, checked against 2 to 3 ms; powering both domains at
* once errs high, where a domain-after-domain start would leave VOR at the first supply
* and feed the leakage from its charge, low.
tran 1u 4m uic
let idd = -i(v1) - i(v2)
meas tran idd_avg avg idd from=3m to=4m
meas tran idd_avg0 avg idd from=2m to=3m
* an avg window past the run's end reads 0 without failing; a find there fails
meas tran idd_end find idd at=3.99m
let leak_na = 1e9 * idd_avg
* settled: the earlier window and the last point agree within 5 % of the figure
let drift_na = 1e9 * abs(idd_avg0 - idd_avg)
if 1e9 * abs(idd_end - idd_avg) > drift_na
  let drift_na = 1e9 * abs(idd_end - idd_avg)
end
if drift_na > 0.05 * abs(leak_na)
  echo "Error: the standby current is still drifting at 2-4 ms"
end
print leak_na drift_na
.endc
.end
