* hold_margin: inverter 1's trip against the holds' floor on TRIG, powered at the corner's supply
* Two copies on VOR = {vdd}. In the first, IN of one driver is swept: inverter 1 trips where
* N1 crosses VOR / 2, and the gates are released where OUT crosses VOR / 2, lower, since
* inverter 2's PMOS holds OUT up until N1 is within about a threshold of VOR. In the second, the detector's TRIG carries the inputs of both drivers' NMOS
* halves with their OUT at VOR, as a fired clamp holds them: TRIG settles at the floor. A
* clamp fired on a powered supply lets go only while the floor stays below the trip.
.include ../cells/norquad.spice
.option method=gear reltol=1e-4

vvor vor 0 {vdd}

* trip, on the driver as drv2 is drawn (halves spaced across the isolation ring)
xa vor in aout 0 norquad_driver_spaced
vin in 0 0

* floor
xdet vor trig 0 0 norquad_detector
xbn1 vor trig bn1 vor 0 norquad_driver_nmos
xbn2 vor trig bn2 vor 0 norquad_driver_nmos

.control
set num_threads=1
dc vin 0 4 1m
let half = v(vor) / 2
meas dc trip_v when v(xa.n1)=half fall=1
meas dc release_v when v(aout)=half rise=1
meas dc floor_v find v(trig) at=0
meas dc vor_v find v(vor) at=0
let margin_v = release_v - floor_v
let release_k = release_v / vor_v
let floor_k = floor_v / vor_v
print trip_v release_v floor_v margin_v release_k floor_k
.endc
.end
