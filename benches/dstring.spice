* Diode-string trigger variant, measured and not built: M p+/n-well diodes from VOR to TRIG,
* 80 kohm from TRIG to ground and a threshold NMOS on TRIG, one string for each M from 4 to 7.
* DN is each threshold NMOS's drain.
*
* Diodes: the kit's dpantenna at 10 x 10 um. Its model is fitted in reverse bias and leaves
* out the forward bipolar effect (each diode's n-well is a PNP base to the substrate), so the
* forward drops here are the model's, not silicon's.
* 80 kohm (rppd, 1 x 309.6 um) is the clamp's idle TRIG load, and sets the string's current
* at the trip to VTH / 80 kohm, 5-8 uA. Threshold NMOS: sg13_hv, 10/0.45 um.
.subckt dstring_window VOR D4 D5 D6 D7 GND

* M = 4
xd4a VOR t4a dpantenna w=10u l=10u
xd4b t4a t4b dpantenna w=10u l=10u
xd4c t4b t4c dpantenna w=10u l=10u
xd4d t4c trig4 dpantenna w=10u l=10u
xr4 trig4 GND GND rppd w=1e-6 l=309.6e-6 b=0
xn4 D4 trig4 GND GND sg13_hv_nmos w=10u l=0.45u ng=1

* M = 5
xd5a VOR t5a dpantenna w=10u l=10u
xd5b t5a t5b dpantenna w=10u l=10u
xd5c t5b t5c dpantenna w=10u l=10u
xd5d t5c t5d dpantenna w=10u l=10u
xd5e t5d trig5 dpantenna w=10u l=10u
xr5 trig5 GND GND rppd w=1e-6 l=309.6e-6 b=0
xn5 D5 trig5 GND GND sg13_hv_nmos w=10u l=0.45u ng=1

* M = 6
xd6a VOR t6a dpantenna w=10u l=10u
xd6b t6a t6b dpantenna w=10u l=10u
xd6c t6b t6c dpantenna w=10u l=10u
xd6d t6c t6d dpantenna w=10u l=10u
xd6e t6d t6e dpantenna w=10u l=10u
xd6f t6e trig6 dpantenna w=10u l=10u
xr6 trig6 GND GND rppd w=1e-6 l=309.6e-6 b=0
xn6 D6 trig6 GND GND sg13_hv_nmos w=10u l=0.45u ng=1

* M = 7
xd7a VOR t7a dpantenna w=10u l=10u
xd7b t7a t7b dpantenna w=10u l=10u
xd7c t7b t7c dpantenna w=10u l=10u
xd7d t7c t7d dpantenna w=10u l=10u
xd7e t7d t7e dpantenna w=10u l=10u
xd7f t7e t7f dpantenna w=10u l=10u
xd7g t7f trig7 dpantenna w=10u l=10u
xr7 trig7 GND GND rppd w=1e-6 l=309.6e-6 b=0
xn7 D7 trig7 GND GND sg13_hv_nmos w=10u l=0.45u ng=1
.ends dstring_window
