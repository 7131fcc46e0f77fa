* rec_dstring: DC trip of the diode-string trigger variant (not built), M = 4 to 7 diodes
.include dstring.spice

* VOR at the rail with no diodes before it, so the trip is M VD + VTH
xw vor d4 d5 d6 d7 0 dstring_window
vvor vor 0 0
vs4 vor d4 0
vs5 vor d5 0
vs6 vor d6 0
vs7 vor d7 0

.control
set num_threads=1
dc vvor 0 9 1m

* a string trips where its threshold NMOS draws 2.2 uA
meas dc trip_m4_v when i(vs4)=2.2u rise=1
meas dc trip_m5_v when i(vs5)=2.2u rise=1
meas dc trip_m6_v when i(vs6)=2.2u rise=1
meas dc trip_m7_v when i(vs7)=2.2u rise=1

* one diode's drop and the threshold, from the five-diode string at its trip
meas dc vth_v find v(xw.trig5) when i(vs5)=2.2u rise=1
let vd_v = (trip_m5_v - vth_v) / 5
print trip_m4_v trip_m5_v trip_m6_v trip_m7_v vth_v vd_v
.endc
.end
