# Norquad: cross-domain ESD clamp for IHP SG13G2

Norquad protects a chip whose 3.3 V I/O domain (VDD1, VSS1) and 3.3 V PLL domain (VDD2,
VSS2) are kept apart. One macro clamps all four supply-to-ground pairs and the two grounds
against each other, so a zap from any supply to either ground, or from one ground to the
other, finds a low-voltage path that does not run through the interface between the
domains. It follows the quad-clamp technique of "Quad-SCR Device for Cross-Domain ESD
Protection" (Altolaguirre and Ker, section III): one CR trigger, fed from the higher of the
two supplies, fires every path at once. Where the reference uses four SCRs, Norquad uses
four sg13_hv NMOS BigFETs (see "Fast edges" below for why).

The macro has no control pins and no logic. Powered, it draws a few nA and stays off on a
10 us supply ramp; a ramp of about 1 us or faster fires it (see "Power-up and standby").
Unpowered, it turns on within a few hundred picoseconds of a zap's edge and holds every path
on for about 1 us.

| pin | domain | use |
|---|---|---|
| VDD1 | I/O | supply, 3.0-3.6 V |
| VSS1 | I/O | ground; the macro's substrate tie |
| VDD2 | PLL | supply, 3.0-3.6 V; also biases the isolated p-well's n-well ring and nBuLay |
| VSS2 | PLL | ground; the isolated p-well that holds the VSS2-referred devices |

## How it works

```
   VDD1 --+-- steering pair --+-- VOR --+-- C 5 pF -- TRIG --+-- R1 266 k -- VSS1
   VDD2 --+                   |         |                    +-- R2 266 k -- VSS2
                              |         +-- drv1 (ground VSS1) --> G1: M11 VDD1-VSS1, M21 VDD2-VSS1
                              |         +-- drv2 (ground VSS2) --> G2: M12 VDD1-VSS2, M22 VDD2-VSS2
   VSS1 ---- two diode-connected NMOS, anti-parallel ---- VSS2
```

A cross-coupled PMOS pair puts VOR at whichever supply is higher. A fast rise on VOR couples
TRIG up through C; each driver's first inverter then sees TRIG above half of VOR, and its
second inverter pulls its gate net to VOR. A 400 kohm hold from each driver's output back to
TRIG then keeps TRIG falling towards 0.4 VOR rather than towards ground, so the gates stay up
for about 1 us (with the gates low the holds are two more pull-downs, and TRIG idles on
80 kohm). When TRIG does reach the trip, the second inverter's weak NMOS lets the gates down
slowly through a 30 kohm pull-down, so the rail sees no step. Each BigFET is 3,000 um of
sg13_hv NMOS at L = 0.45 um with 11 pF of MIM from drain to source, which slows a 200 ps edge
until the gates are up.

In a cross-domain zap (VDD1 to VSS2) the current takes M12 directly and also M11 into VSS1,
returning to VSS2 through M21 and M22 in series (M21 reversed) and, above about 0.8 V, the
ground diodes. At 1 A the direct path carries about 0.73 A.

A slow supply ramp lifts TRIG only by tau dV/dt, well below the trip; a weak pull-up on the
first inverter's output and a pull-down on each gate hold the gates low while VOR is still
too low for the inverters to work.

## Clamp paths, 100 ns TLP

Stress: 100 ns with a 10 ns rise, from a 50 ohm source; every pin starts at 0 V, and the
pins not zapped go to their own ground through 1 Mohm. The voltage is the highest across
the path from 20 to 100 ns. The on-resistance is the slope between 1 A and 2 A.

| path | at 1 A: tt | at 1 A: worst | at 2 A: tt | at 2 A: worst | on-resistance, tt (worst) | limit at 1 A |
|---|---|---|---|---|---|---|
| VDD1-VSS2 (cross) | 2.17 V | 2.49 V (ss_hot) | 3.06 V | 3.55 V (ss_hot) | 0.91 ohm (1.08 ohm, ss_hot) | 5.0 V; 6.0 V at 2 A (stretch) |
| VDD1-VSS1 (same domain) | 2.17 V | 2.49 V (ss_hot) | 3.06 V | 3.55 V (ss_hot) | 0.91 ohm (1.08 ohm, ss_hot) | 4.5 V |
| VDD2-VSS2 (same domain) | 2.17 V | 2.49 V (ss_hot) | 3.06 V | 3.55 V (ss_hot) | 0.91 ohm (1.08 ohm, ss_hot) | none (mirror of VDD1-VSS1) |
| VDD2-VSS1 (cross) | 2.17 V | 2.49 V (ss_hot) | 3.06 V | 3.55 V (ss_hot) | 0.91 ohm (1.08 ohm, ss_hot) | none (mirror of VDD1-VSS2) |
| VSS1-VSS2 (ground diodes) | 2.38 V | 2.55 V (ss_hot) | 3.02 V | 3.25 V (ss_hot) | 0.64 ohm (0.71 ohm, ss_hot) | none |

`make sweep` (runs/sweep.txt), transistor points from `signoff sim signoff/norquad.toml paths
--corner C`, extracted detector, driver and BigFET with schematic steering pair and ground
diodes. The currents actually carried are 1.05-1.06 A and 2.03-2.04 A (the source's open
circuit is 50 ohm x I + 5 V, behind 50 ohm). At 0.25 A (0.32 A carried) every supply path clamps at 1.37-1.55 V
and the ground-to-ground path at 1.50-1.69 V. The four supply paths are the same cells and
rails, and their figures agree within 0.2 mV; the specification's rows on the first two
(`signoff run`, with the rows' own source amplitudes) agree within 10 mV.

VDD1-VSS2 and VDD1-VSS1 are the specification's rows (cross_clamp_1a, same_clamp_1a); the
2 A cross-domain figure is its stretch row. VDD2-VSS2 and VDD2-VSS1 mirror them and carry no
row. The ground-to-ground path has no limit in the specification: it is given for the
integrator's own budget. In it the ground diodes carry most of the current, and above 1 A
VDD1 and VDD2 are lifted through the BigFETs' body diodes, so M12 and M22 share the rest.

The kit's junction model turns linear above about 2 mA per device instance, so the
ground-to-ground figures (and any path that leans on a body diode) read high. Silicon
should clamp lower there.

## Fast edges

The reference's SCR paths cannot be simulated with this kit: neither SG13G2's models nor
ngspice carry snapback or an SCR. Each path is therefore a BigFET, which conducts as soon as
its gate rises. That is also the better device for CDM-like edges: an STI-bound SCR must
regenerate before it holds, which takes nanoseconds, and the reference reports a higher
vf-TLP voltage and on-resistance than under 100 ns TLP for that reason ("Quad-SCR Device for
Cross-Domain ESD Protection", section V).

The vf-TLP stress is 1 A, 5 ns wide, with a 200 ps rise, VDD1 to VSS2 (row cdm_peak, at most
6.0 V). The peak comes in the first nanosecond, before the gates are fully up; the drain-source
MIM of each BigFET holds the rail down until then.

| corner | peak VDD1-VSS2 |
|---|---|
| tt | 4.64 V |
| ss_cold | 4.64 V |
| ss_hot (worst) | 5.16 V |
| ff_hot | 4.78 V |
| crossings (worst: ss with bcs passives, 105 C) | 5.29 V |

Figures at the pins, from `signoff run signoff/norquad.toml` and `make crossings`
(runs/crossings.txt), extracted detector, driver and BigFET with schematic steering pair and
ground diodes. The pad stems are not part of the macro: with an estimated 27 pH in each stem
the peak at the pads is 4.83 V at tt and 4.97 V at ff_hot (`make recorded`, runs/recorded.txt).
BVDSS of the sg13_hv NMOS is 5.3 V at least, and no model here carries breakdown or
snapback, so the 5.16 V at ss_hot is close to the edge of what can be simulated.

![vf-TLP waveform](vftlp.png)

## Power-up and standby

A 10 us ramp to 3.6 V on either domain, the other at 0 V, draws 0.033 mA at its peak and
leaves the gates below 0.04 V (rows ramp_peak and ramp_gates_off, 8 seeded samples at tt).
The ramp-time sweep shows where a faster ramp fires the clamp:

| ramp, 0 to 3.6 V | model (every corner) | transistors |
|---|---|---|
| 100 ns | fires: 0.82-0.91 A through the 2 ohm source | fires: 0.83-0.92 A |
| 300 ns, 1 us | fires | not run |
| 3 us, 30 us | off | not run |
| 10 us | off, 0.04-0.07 mA | off, 0.020-0.034 mA, gates under 0.05 V |
| 100 us | off | off, under 0.004 mA |

`make sweep` (runs/sweep.txt): the model at every corner, with transistor points at 100 ns,
10 us and 100 us (`benches/ramp_time.sp`), either domain ramped behind 2 ohm with the other at
0 V. A fired clamp lets go once TRIG has decayed, in the model as on the transistors, and the
current 10-20 us after the ramp is back at standby. A supply that can rise from 0 to 3.6 V in
1 us or less therefore fires the clamp, which then draws close to an ampere for about 1-2 us;
power sequencing should keep the ramps slower than a few microseconds.

The model has no subthreshold steering, so its peak current on a slow ramp reads about twice the
transistors' (runs/dr6.txt); both are far below the 5 mA of the ramp row.

![ramp current](ramp.png)

Standby current with both supplies at 3.6 V, from a settled transient (`standby` bench):

| process | temperature | standby current |
|---|---|---|
| tt | -40 C | 0.13 nA, still falling at 4 ms |
| ss (ss_cold) | -40 C | 0.09 nA, still falling at 4 ms |
| tt | 27 C | 1.9 nA (row leak_tt, at most 200 nA) |
| ss (ss_hot) | 105 C | 58 nA |
| tt | 105 C | 206 nA |
| ff (ff_hot) | 105 C | 841 nA (row leak_ff_hot, at most 20 uA) |

`signoff sim signoff/norquad.toml standby --corner C` (with `--at temp=T` for tt at -40 and
105 C), extracted core. Nearly all of it is the BigFETs' off current. At -40 C the current is
so small that VOR's slow charging through the steering pair still shows after 4 ms, and the
bench's settling check fails there; the figure is an upper bound.

## On-time and let-go

The on-time is the time from the zap's edge until TRIG decays to the first inverter's trip.
Under the let-go stress (1 A for 100 ns, then falling linearly to zero over 1 us, project
rows letgo_refires and letgo_rail) the direct path's gate stays above 1 V for 1,003 ns (tt),
1,033 ns (ss_cold), 1,029 ns (ss_hot) and 969 ns (ff_hot), so the clamp holds until the
current has nearly gone. The rail never rises above its 1 A clamp voltage after the hold, and
the gate does not fire again. Under 1 A held for 2 us (`det_ontime`, runs/recorded.txt) TRIG
reaches the trip after 1,170 ns at tt and 976 ns at ff_hot; the gates then fall over about
1 us, and the rail climbs smoothly while the current is still held.

A clamp fired while its supply is powered must let go. The latch check (project rows
latch_release and latch_gates_off) zaps VDD1 with the 1 A source while both supplies are
still off (each is 2 ohm to ground then, so the clamp itself carries about 0.4 A, enough to
fire it), then powers both supplies to the corner's level from 100 ns on; an unzapped copy
powered the same way sits beside it. The 10 ns power-up fires that copy too. Every gate is below 1 V after 1.53 us (tt),
1.70 us (ss_cold), 1.59 us (ss_hot) and 1.39 us (ff_hot), and over the last 2 us of the 20 us
run every gate is below 1.2 mV with no current above standby. While fired on a powered supply
the clamp draws up to 1.5-2.1 A from it (behind 2 ohm) for that time, which the supply and its
package must carry.

## Conditions outside the specification

The specification's stresses start with every pin at 0 V. Two conditions that a chip can
meet were measured outside the rows (`make recorded`, runs/recorded.txt):
- A zap shortly after power-down: 10 us after a 1 us power-down VOR has bled to 0.2 V (tt)
  and the clamp fires normally, at 2.17 V for 1 A.
- A zap on one domain while the other is powered, or with VOR still charged to 3.6 V: VOR
  starts at the neighbour's supply, so the C couples only the part of the rail's rise above it,
  and the gates come only partly up (0.6-0.7 V when VDD1 passes BVDSS, 2.7 ns into the edge,
  with the neighbour at 3.6 V; with it at 3.0 V they reach 0.15-0.17 V over the stress and VDD1
  sits at 5.5-5.7 V, above BVDSS, at tt and ff_hot).
  This is a real limit of one shared trigger (design review DR-7). A trigger per supply, or
  the diode-string detector of the reference's section V, would remove it; neither is built.
  The chip's own I/O and supply clamps of the powered domain still see such a zap.

## Coupling and isolation between the domains

Each cross BigFET puts its 11 pF drain-source MIM and its drain junction straight between
one domain's supply and the other's ground (M12: VDD1-VSS2, M21: VDD2-VSS1). The `ac_iso`
bench measures this with both domains powered (`signoff sim signoff/norquad.toml ac_iso
--corner C`; extracted detector, driver and BigFET, schematic steering pair and ground
diodes):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| C, VDD1 to VSS2 | 12.5 pF | 13.6 pF | 13.7 pF | 11.5 pF |
| C, VDD2 to VSS1 | 13.9 pF | 14.9 pF | 14.8 pF | 12.5 pF |
| C, VDD1 to VDD2 | 6.3 pF | 6.1 pF | 6.3 pF | 6.5 pF |
| C, VSS1 to VSS2 | 5.8 pF | 5.6 pF | 6.3 pF | 6.2 pF |
| C, VDD1 to VSS1 (decoupling) | 12.6 pF | 13.7 pF | 13.7 pF | 11.5 pF |
| C, VDD2 to VSS2 (decoupling) | 32.0 pF | 33.1 pF | 33.9 pF | 30.7 pF |
| isolation, 1 / 10 / 100 MHz | -105 / -85 / -65 dB | -105 / -85 / -65 dB | -105 / -85 / -65 dB | -105 / -84 / -65 dB |
| VDD1 ripple reaching VDD2, 1 / 10 / 100 MHz | -82 / -62 / -43 dB | -83 / -62 / -43 dB | -82 / -62 / -43 dB | -82 / -62 / -42 dB |

The capacitances are taken at 10 MHz between one pin and another with every other pin at AC
ground (they change by less than 10 % from 1 to 100 MHz). The isolation is |S21| between a
50 ohm port across VDD1-VSS1 and one across VDD2-VSS2, both grounds joined at the board and
each supply behind 2 ohm; the ripple figure is how much of a ripple on VDD1 appears on VDD2
when VDD2 is held only by its own 2 ohm supply. With the grounds joined, the 12-14 pF from a
supply to the other domain's ground only loads each supply, and the coupling that remains
goes mostly through the steering pair (VDD1-VDD2, about 6 pF). If the grounds are joined only
through package inductance, the 12-14 pF cross capacitance carries the ground bounce of one
domain into the other: at 100 MHz 13 pF is about 120 ohm, which the integrator should weigh
against the package's ground impedance. The steering pair and the ground diodes are still
schematics, so the VDD1-VDD2 and VSS1-VSS2 figures will move once they are drawn.

## Area and floorplan

| cell | drawn | size | area |
|---|---|---|---|
| norquad_bigfet (x4) | yes | 102 x 94 um | 9,591 um2 each |
| norquad_detector | yes | 107 x 106 um | 11,377 um2 |
| norquad_driver (x2) | yes | 130 x 55 um | 7,153 um2 each |
| norquad_steer | no | about 200 x 140 um with its rings (estimate) | about 28,000 um2 |
| norquad_gnddiode (two halves) | no | about 102 x 50 um each (estimate) | about 10,200 um2 |
| macro, floorplan below | no | 484 x 316 um | 0.153 mm2 (cells 0.102 mm2) |

The drawn sizes are the cells' boxes from `make layout` (`signoff run` reports the same areas).
The macro is not drawn: the floorplan below (`doc/plot_datasheet.py`) places the drawn cells at
their size and the two undrawn ones at an estimate, so the macro's area is an estimate too. It
is about twenty times the reference's 100 x 75 um for its device with diode strings
("Quad-SCR Device for Cross-Domain ESD Protection", section IV-A): an SCR carries amperes in a
small area because it regenerates, where a BigFET needs 3,000 um of channel, and the 200 ps
edge needs the 11 pF MIM in each BigFET and an 8,000 um steering pair.

The floorplan shows the two substrate regions. VSS1 taps the common p-substrate. M12, M22, the
ground diode that has its body on VSS2 and drv2's NMOS sit in one isolated p-well on VSS2 over
nBuLay (226 x 162 um, as `cells/norquad.spice` models it with the kit's isolbox), ringed by an
n-well, with the ring and nBuLay on VDD2. drv2's PMOS, whose n-well is on VOR, must stay
outside the nBuLay, since an n-well over nBuLay would join VOR to VDD2. The steering pair's
n-well on VOR is the one p+/n-well/p-substrate/n+ (PNPN) structure that can latch: it is
ringed by a p+ ring on VSS1 and an outer n-well ring, with latch-up spacing to any n+ of the
other cells (design review DR-8). Latch-up is not simulated, because no model here carries the
parasitic PNPN; the rings and spacing must be checked by the kit's latch-up rules when the
top level is drawn.

![floorplan](floorplan.png)

## The model

`model/norquad.va` is a behavioural model for system-level simulation, compiled with
OpenVAF. Its parameters are fitted at each corner from runs of the blocks themselves
(`model/model.tcl`, the `model` bench): each path on its self-biased gate at 0.75 and
1.25 A, the BigFET's knee and body diode, the ground diodes at 50 and 250 mA, the steering
pair, the detector's step and decay, and the drivers' trip. It then runs the 1 A
cross-domain stress beside the whole clamp:

| corner | model | transistors | error | tau (fired) | path Ron, V0 |
|---|---|---|---|---|---|
| tt | 2.186 V | 2.169 V | 0.76 % | 594 ns | 1.40 ohm, 1.13 V |
| ss_cold | 2.180 V | 2.168 V | 0.55 % | 519 ns | 1.48 ohm, 1.11 V |
| ss_hot | 2.517 V | 2.492 V | 1.00 % | 597 ns | 1.67 ohm, 1.26 V |
| ff_hot | 2.245 V | 2.219 V | 1.17 % | 522 ns | 1.40 ohm, 1.16 V |

`signoff run signoff/norquad.toml` (row model_agreement, at most 10 %), transistors with the
extracted core. Ron and V0 are the self-biased path's own, rails included; in the whole clamp
the second path through the other ground lowers the voltage at 1 A. Over the sweep
(runs/sweep.txt) the model stays within 1.2 % at 1 A and 3 % at 2 A on the supply paths; its straight-line path
reads 5-13 % high at 0.25 A, and on the ground-to-ground path, which no block run covers
whole (the fit takes the ground diodes, the body diodes and the return from separate runs),
it is off by up to 14 % (ss_cold, 1 A). On slow supply ramps the model's peak current is about twice the transistors' and its
standby current leaves out the BigFETs' off current (runs/dr6.txt). The model's gates follow
TRIG at once: it does not carry the drivers' slow gate release, so it is no guide to the
let-go.

![TLP I-V](tlp_iv.png)

## Where the figures come from

| figures | run | view |
|---|---|---|
| rows, path voltages at 1 A, vf-TLP, ramp rows, model agreement, let-go, latch | `signoff run signoff/norquad.toml`, all four corners | extracted detector, driver and BigFET; schematic steering pair and ground diodes |
| paths at 0.25, 1 and 2 A; model sweeps | `make sweep` (runs/sweep.txt) | model, and the same view as above for the transistor points |
| crossings | `make crossings` (runs/crossings.txt) | as above |
| recorded cases, on-time, pad stems | `make recorded` (runs/recorded.txt) | as above |
| model against transistors on a ramp and a preset-VOR zap | `make dr6` (runs/dr6.txt) | model and as above |
| coupling and isolation | `signoff sim signoff/norquad.toml ac_iso --corner C` | as above |
| standby at each temperature | `signoff sim signoff/norquad.toml standby --corner C` | as above |
| cell areas | `signoff run signoff/norquad_CELL.toml` | drawn layout |
| plots | `make plots` (`doc/plot_datasheet.py`, `doc/plot_layout.py`) | as the run each plot names |

"Schematic" in signoff's own tables means that at least one cell (the steering pair and the
ground diodes) is still a schematic.
