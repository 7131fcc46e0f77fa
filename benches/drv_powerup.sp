* drv_powerup: the driver holding two BigFET gates off while its supply ramps up
* The rail ramps from 0 to {vdd} in 10 us behind 50 ohm and feeds VOR through the steering
* pair; the other supply goes to the ground through 1 Mohm. One driver, as drv2 is drawn (its
* halves spaced across the isolation ring and joined by the macro's straps,
* norquad_driver_spaced in the top netlist), takes IN from TRIG of a real norquad_detector and
* drives two norquad_bigfet gates, one drain on the ramped rail and one on the other supply as
* in the clamp. One ground.
.include ../cells/norquad.spice
.option method=gear reltol=1e-4

xsteer rail vdd2 vor 0 norquad_steer
xdet   vor trig 0 0 norquad_detector
xdrv   vor trig out 0 norquad_driver_spaced
xma    rail out 0 norquad_bigfet
xmb    vdd2 out 0 norquad_bigfet

* supply: a linear ramp from 0 to {vdd} over 10 us, then flat, behind 50 ohm
vsup src 0 pwl(0 0 10u {vdd})
rsup src rail 50
* the other, unpowered supply
rf2 vdd2 0 1meg

.control
set num_threads=1
save v(out) v(vor) v(src) i(vsup)
* every node starts at 0 V, as the supply does; the run goes on 10 us past the ramp's end
tran 10n 20u uic
meas tran gate_max_v max v(out) from=0 to=20u
let isup = -i(vsup)
meas tran isup_max max isup from=0 to=20u
* The run must reach its end with VOR up. A driver that lets the gates follow VOR fires
* the BigFETs, which hold the rail down, and fails the row by value; a rail held down while
* the gates stay low would pass it for the wrong reason.
meas tran vor_end find v(vor) at=19.9u
meas tran src_end find v(src) at=19.9u
if vor_end < 0.9 * src_end
  if gate_max_v < 0.5 * vor_end
    echo "Error: VOR reached only $&vor_end V of the $&src_end V supply, with the gates low"
  end
end
let peak_ua = 1e6 * isup_max
print gate_max_v peak_ua vor_end
.endc
.end
