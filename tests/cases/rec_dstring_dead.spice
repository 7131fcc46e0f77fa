* bench: rec_dstring
* cells: dstring_window
* replace: dstring.spice => rec_dstring_dead.spice
* Must fail: the seven-diode string's threshold device never draws more than 1 uA over the
* sweep, so it never trips and the deck has no figure for it.
* expect: fails
* Stand-in for the variant: ideal elements with known currents (a test case, not the IP).
.subckt dstring_window VOR D4 D5 D6 D7 GND
r4 D4 GND 1.363636meg
r5 D5 GND 1.818182meg
r6 D6 GND 2.272727meg
i7 D7 GND 1u
etrig trig5 GND VOR GND 0.15
rtrig trig5 GND 1meg
.ends dstring_window
