* bench: rec_dstring
* cells: dstring_window
* replace: dstring.spice => rec_dstring_edge.spice
* Known answer, rising edge only: the four-diode string's drain current starts above 2.2 uA,
* falls through it at 2 V, is zero at 3.5 V and rises through 2.2 uA again at 5 V. The trip
* is the rising crossing, 5 V. The other strings are as in rec_dstring_known, but M = 5 and 6
* are swapped (6 V and 5 V), so a mixed-up label reads wrong.
* expect: trip_m4_v 5.0
* expect: trip_m5_v 6.0
* expect: trip_m6_v 5.0
* expect: trip_m7_v 3.0
* expect: vth_v 0.9
* Stand-in for the variant: ideal elements with known currents (a test case, not the IP).
.subckt dstring_window VOR D4 D5 D6 D7 GND
b4 D4 GND i=2.2e-6 * ((v(VOR) - 3.5) / 1.5) * ((v(VOR) - 3.5) / 1.5)
r5 D5 GND 2.727273meg
r6 D6 GND 2.272727meg
r7 D7 GND 1.363636meg
etrig trig5 GND VOR GND 0.15
rtrig trig5 GND 1meg
.ends dstring_window
