* bench: rec_dstring
* cells: dstring_window
* replace: dstring.spice => rec_dstring_known.spice
* Known answer: each threshold drain is a resistor that draws 2.2 uA at 3, 4, 5 and 6 V for
* M = 4, 5, 6 and 7; TRIG of the five-diode string is 0.15 VOR, so 0.6 V at its trip, and one
* diode drops (4.0 - 0.6) / 5 = 0.68 V.
* expect: trip_m4_v 3.0
* expect: trip_m5_v 4.0
* expect: trip_m6_v 5.0
* expect: trip_m7_v 6.0
* expect: vth_v 0.6
* expect: vd_v 0.68
* Stand-in for the variant: ideal elements with known currents (a test case, not the IP).
.subckt dstring_window VOR D4 D5 D6 D7 GND
r4 D4 GND 1.363636meg
r5 D5 GND 1.818182meg
r6 D6 GND 2.272727meg
r7 D7 GND 2.727273meg
etrig trig5 GND VOR GND 0.15
rtrig trig5 GND 1meg
.ends dstring_window
