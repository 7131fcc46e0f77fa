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

With one domain off, a bleeder for each supply in the steering cell holds the dead rail at
ground (see "On a live chip").

A slow supply ramp lifts TRIG only by tau dV/dt, well below the trip; a weak pull-up on the
first inverter's output and a pull-down on each gate hold the gates low while VOR is still
too low for the inverters to work.

## Clamp paths, 100 ns TLP

Stress: 100 ns with a 10 ns rise, from a 50 ohm source; every pin starts at 0 V, and the
pins not zapped go to their own ground through 1 Mohm. The voltage is the highest across
the path from 20 to 100 ns. The on-resistance is the slope between 1 A and 2 A.

| path | at 1 A: tt | at 1 A: worst | at 2 A: tt | at 2 A: worst | on-resistance, tt (worst) | limit at 1 A |
|---|---|---|---|---|---|---|
| VDD1-VSS2 (cross) | 2.16 V | 2.47 V (ss_hot) | 3.03 V | 3.46 V (ss_hot) | 0.89 ohm (1.01 ohm, ss_hot) | 5.0 V; 6.0 V at 2 A (stretch) |
| VDD1-VSS1 (same domain) | 2.21 V | 2.54 V (ss_hot) | 3.13 V | 3.60 V (ss_hot) | 0.94 ohm (1.09 ohm, ss_hot) | 4.5 V |
| VDD2-VSS2 (same domain) | 2.20 V | 2.54 V (ss_hot) | 3.73 V, ringing | 3.73 V (tt), ringing | see below | none (mirror of VDD1-VSS1) |
| VDD2-VSS1 (cross) | 2.16 V | 2.47 V (ss_hot) | 3.38 V, ringing | 3.47 V (ss_hot) | see below | none (mirror of VDD1-VSS2) |
| VSS1-VSS2 (ground diodes) | 1.92 V | 2.00 V (ss_hot) | 2.64 V | 2.78 V (ss_hot) | 0.74 ohm (0.80 ohm, ss_hot) | none |

`make sweep` (runs/sweep.txt), transistor points from `signoff sim signoff/norquad.toml paths
--corner C`, every leaf extracted, the drawn buses in the top netlist. The currents actually
carried are 1.05-1.06 A and 2.03-2.05 A (the source's open circuit is 50 ohm x I + 5 V,
behind 50 ohm). At 0.25 A (0.32 A carried) every supply path clamps at 1.36-1.57 V and the
ground-to-ground path at 1.17-1.29 V. The cross paths, whose pins sit together, clamp lowest;
the same-domain paths carry about 0.12 ohm more of bus from one edge of the macro to the
other (see "The drawn macro"). The specification's rows on the first two (`signoff run`,
with the rows' own source amplitudes) agree within 11 mV.

At 2 A into VDD2 the clamp rings at tt and ss_cold (and, less, at ff_hot): VDD2, VOR and
TRIG swing by about 1 V through the pulse, and the highest voltage comes late (87 ns at tt
on VDD2-VSS2). The steering pair's cross-coupled PMOS is a negative resistance between its
two supply nodes, and the top netlist feeds those nodes through the sheets' legs up to the
pair (126 pH from the VDD2 pin, 63 pH from VDD1), which with the supplies' capacitance make
a resonator. With the VDD2 leg's inductance set to zero the same run holds VDD2-VSS2 at
3.12 V without ringing. The legs are bars alone, which overstates their inductance, and no
specification row stresses VDD2 at 2 A, but the ringing is listed as open
(`steer_ringing`; design notes, "Ringing at 2 A into VDD2").

VDD1-VSS2 and VDD1-VSS1 are the specification's rows (cross_clamp_1a, same_clamp_1a); the
2 A cross-domain figure is its stretch row. VDD2-VSS2 and VDD2-VSS1 mirror them and carry no
row. The ground-to-ground path has no limit in the specification: it is given for the
integrator's own budget. In it the ground diodes carry most of the current, and above 1 A
VDD1 and VDD2 are lifted through the BigFETs' body diodes, so M12 and M22 share the rest.

The kit's junction model turns linear above about 2 mA per device instance, so the
ground-to-ground figures (and any path that leans on a body diode) read high. Silicon
should clamp lower there.

The narrowest conductors on a path are the BigFET's drain islands, where its drain band rises
to TopMetal1 beside each MIM column. At 2 A (the stretch row) a central island takes about
0.83 A, its share of the 84 um finger span:

| conductor | size | at 2 A | DC rating (kit technology LEF) |
|---|---|---|---|
| TopVia1, one island | 68 cuts | 12 mA a cut | 1.4 mA a cut |
| Via4, one island | 288 cuts | 2.9 mA a cut | 0.4 mA a cut |
| drain band into the island | Metal3 and Metal4, 15.6 um wide | 13 mA/um a layer | 2 mA/um |
| ground diode's TopVia1 (drain, source) | 816, 728 cuts | 2.5, 2.7 mA a cut | 1.4 mA a cut |

Cut counts read from the cells' GDS; the current split is by finger span, not simulated
(extraction is capacitance only). Each figure is 2 to 9 times the DC rating for the 100 ns of
the stress. The kit gives no pulse (ESD) rating for its vias and metals, so these figures can
only be set against the DC ones; the BigFET's islands were widened to halve the current a
TopVia1 cut from 23 mA (design review RV-8).

## Fast edges

The reference's SCR paths cannot be simulated with this kit: neither SG13G2's models nor
ngspice carry snapback or an SCR. Each path is therefore a BigFET, which conducts as soon as
its gate rises. That is also the better device for CDM-like edges: an STI-bound SCR must
regenerate before it holds, which takes nanoseconds, and the reference reports a higher
vf-TLP voltage and on-resistance than under 100 ns TLP for that reason ("Quad-SCR Device for
Cross-Domain ESD Protection", section V).

The vf-TLP stress is 1 A, 5 ns wide, with a 200 ps rise, from a 50 ohm source (row cdm_peak
on VDD1 to VSS2, at most 6.0 V). The peak comes in the first nanosecond, before the gates are
fully up; the drain-source MIM of each BigFET holds the rail down until then, and the steering
pair's supply straps, which run beside its VOR straps (about 2.3 pF from each supply to VOR),
lift VOR with the edge so that the drivers see the zap at once. Every path under the same
stress:

| path | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VDD1-VSS2 (cross, row cdm_peak) | 4.10 V | 4.13 V | 4.54 V | 4.16 V |
| VDD1-VSS1 (same domain) | 4.41 V | 4.36 V | 4.75 V | 4.50 V |
| VDD2-VSS2 (same domain) | 4.11 V | 4.14 V | 4.48 V | 4.16 V |
| VDD2-VSS1 (cross) | 3.70 V | 3.73 V | 4.05 V | 3.74 V |
| VSS1-VSS2 (ground diodes) | 2.14 V | 2.14 V | 2.18 V | 2.12 V |

`signoff sim signoff/norquad.toml vftlp_paths --corner C` (the cross path is also
`signoff run`'s cdm_peak, with the same figures), every leaf extracted, the drawn buses in the
top netlist, at the macro's pins. The same-domain paths peak higher than the cross paths
because their rails run from one edge of the macro to the other (about 0.2 ohm and 0.13 nH,
against 0.08 ohm and 27 pH; see "The drawn macro"); the specification bounds only the cross
path on this edge, and VDD1-VSS1 stays 0.55 V under BVDSS at ss_hot.
The VDD2 paths peak lower because the isolated p-well's ring and nBuLay sit on VDD2, and their
junctions (about 30 pF in all, see the coupling table) hold VDD2 down on the edge. Over the
crossings the cross path peaks at most at 4.65 V (ss with bcs passives, 105 C; `make
crossings`, runs/crossings.txt).

One effect is outside the netlist and was run as a record (`make recorded`,
runs/recorded.txt). The VOR n-wells' junction to the substrate is in neither the kit's PMOS
model nor the extraction: with the kit's isolbox n-well diode standing in for the steering
pair's and the drivers' wells, the peak moves by under 0.01 V. BVDSS of the sg13_hv NMOS is
5.3 V at least, and no model here carries breakdown or snapback, so every figure must stay
below it: with the drawn buses the cross path stays under 5.0 V at every corner (row
cdm_peak_drawn, 4.10-4.54 V), and so does the macro extracted whole (macro_cdm_peak,
4.00-4.52 V).

![vf-TLP waveform](vftlp.png)

## Power-up and standby

A 10 us ramp to 3.6 V on either domain, the other at 0 V, draws 0.031 mA at its peak and
leaves the gates below 0.04 V (rows ramp_peak and ramp_gates_off, 8 seeded samples at tt).
The ramp-time sweep shows where a faster ramp fires the clamp. Each ramp goes to 3.6 V behind
2 ohm, on one domain with the other at 0 V, or on both together; the current is the peak drawn
from the ramped supplies over the ramp and 10 us after it.

| ramp, 0 to 3.6 V | transistors, one domain | transistors, both together | model, one domain | model, both together |
|---|---|---|---|---|
| 100 ns | fires: 833-917 mA | fires: 1,375-1,559 mA | fires: 817-906 mA | fires: 1,393-1,546 mA |
| 300 ns | not run | not run | fires | fires |
| 1 us | fires: 833-916 mA | fires: 1,299-1,431 mA | fires: 817-906 mA | fires: 1,393-1,546 mA |
| 3 us | off: 1.06-2.24 mA, gates under 0.09 V | off: 0.37-1.13 mA, gates under 0.1 V | off: 0.14-0.24 mA | off: 0.11-0.12 mA |
| 10 us | off: 0.018-0.034 mA, gates under 0.05 V | off: 0.032-0.035 mA | off: 0.04-0.07 mA | off: 0.032-0.036 mA |
| 30 us | not run | not run | off | off |
| 100 us | off: under 0.004 mA | off: under 0.004 mA | off | off |

`make sweep` (runs/sweep.txt): the model at every corner on that corner's fitted card, with
transistor points at 100 ns, 1, 3, 10 and 100 us (`benches/ramp_time.sp`, every leaf
extracted), the ranges over tt, ss_cold, ss_hot and ff_hot. A fired clamp lets go once TRIG
has decayed, in the model as on the transistors, and the current 10-20 us after the ramp is
back at standby. A supply that rises from 0 to 3.6 V in 1 us therefore fires the clamp, which
then draws close to an ampere from one supply, or 1.3-1.4 A from two rising together, for
about 1-2 us; a 3 us ramp does not fire it. Power sequencing should keep the ramps at 3 us or
slower.

At 3 us the transistors draw 1.1-2.2 mA on one domain, against 0.14-0.24 mA on the model,
with the gates under 0.09 V. At tt, 1.03 of the 1.06 mA enters VOR through the steering
pair's feed at the ramp's end, where TRIG rides at 0.66 V, between the first inverter's NMOS
threshold and its trip, so that inverter conducts through (a hand run of the sweep's tt deck;
the path inside the drivers was not traced further). The model has no such current. Both
figures are under the 5 mA of the ramp row. On slow ramps the model has no subthreshold
steering, so its peak current reads about twice the transistors' at 10 us (runs/dr6.txt).

![ramp current](ramp.png)

Standby current with both supplies at 3.6 V, from a settled transient (`standby` bench):

| process | temperature | standby current |
|---|---|---|
| tt | -40 C | 0.13 nA, still falling at 4 ms |
| ss (ss_cold) | -40 C | 0.09 nA, still falling at 4 ms |
| tt | 27 C | 1.9 nA (row leak_tt, at most 200 nA) |
| ss (ss_hot) | 105 C | 57 nA |
| tt | 105 C | 206 nA |
| ff (ff_hot) | 105 C | 841 nA (row leak_ff_hot, at most 20 uA) |

`signoff sim signoff/norquad.toml standby --corner C` (with `--at temp=T` for tt at -40 and
105 C), every leaf extracted. Nearly all of it is the BigFETs' off current. At -40 C the current is
so small that VOR's slow charging through the steering pair still shows after 4 ms, and the
bench's settling check fails there; the figure is an upper bound.

## On-time and let-go

The on-time is the time from the zap's edge until TRIG decays to the first inverter's trip.
Under the let-go stress (1 A for 100 ns, then falling linearly to zero over 1 us, project
rows letgo_refires and letgo_rail) the direct path's gate stays above 1 V for 1,003 ns (tt),
1,033 ns (ss_cold), 1,029 ns (ss_hot) and 969 ns (ff_hot), so the clamp holds until the
current has nearly gone. The rail never rises above its 1 A clamp voltage after the hold, and
the gate does not fire again. Under 1 A held for 2 us (`det_ontime`, runs/recorded.txt) TRIG
reaches the trip after 1,165 ns at tt and 969 ns at ff_hot; the gates then fall over about
1 us, and the rail climbs smoothly while the current is still held.

A clamp fired while its supply is powered must let go. The latch check (project rows
latch_release and latch_gates_off) zaps VDD1 with the 1 A source while both supplies are
still off (each is 2 ohm to ground then, so the clamp itself carries about 0.4 A, enough to
fire it), then powers both supplies to the corner's level from 100 ns on; an unzapped copy
powered the same way sits beside it. The 10 ns power-up fires that copy too. Every gate is
below 1 V after 1.56 us (tt), 1.71 us (ss_cold), 1.63 us (ss_hot) and 1.44 us (ff_hot), and
over the last 2 us of the 20 us run every gate is below 1.2 mV with no current above standby.
While fired on a powered supply the clamp draws up to 1.5-2.1 A from it (behind 2 ohm) for
that time, which the supply and its package must carry.

The clamp lets go on a powered supply only because the holds' floor on TRIG (0.4 VOR, from
the two 400 kohm holds against R1 || R2) stays below the point where the drivers release the
gates. That release comes where inverter 2's PMOS lets OUT fall through half of VOR, lower
than inverter 1's own trip, because the PMOS holds OUT up until N1 is within about a threshold
of VOR:

| corner (VOR) | inverter 1 trip | release | floor | margin |
|---|---|---|---|---|
| tt (3.3 V) | 1.63 V | 1.54 V | 1.32 V | 0.22 V |
| ss_cold (3.0 V) | 1.45 V | 1.42 V | 1.20 V | 0.22 V |
| ss_hot (3.0 V) | 1.52 V | 1.44 V | 1.20 V | 0.24 V |
| ff_hot (3.6 V) | 1.83 V | 1.56 V | 1.44 V | 0.12 V |

`make hold` (runs/hold.txt, `hold_margin` bench, every leaf extracted, DC with VOR at the
corner's supply). The thinnest margin, at ff_hot, is 0.117-0.129 V over 8 seeded mismatch
samples (sigma 5 mV), and the latch check with the same 8 samples at ff_hot lets go after
1.41-1.47 us in every sample.

## Conditions outside the specification

The specification's stresses start with every pin at 0 V. Two conditions that a chip can
meet were measured outside the rows (`make recorded`, runs/recorded.txt):
- A zap shortly after power-down: 10 us after a 1 us power-down VOR has bled to 0.21 V (tt)
  and the clamp fires normally, at 2.16 V for 1 A.
- A zap on one domain while the other is powered, or with VOR still charged to 3.6 V: VOR
  starts at the neighbour's supply, so the C couples only the part of the rail's rise above it,
  and the gates come only partly up (about 0.6 V when VDD1 passes BVDSS, 2.6 ns into the edge,
  with the neighbour at 3.6 V; with it at 3.0 V they reach 0.15-0.17 V over the stress and VDD1
  sits at 5.5-5.7 V, above BVDSS, at tt and ff_hot).
  This is a real limit of one shared trigger (design review DR-7). A trigger per supply would
  remove it and is not built. The diode-string detector of the reference's section V does not
  fit this range (below). The chip's own I/O and supply clamps of the powered domain still see
  such a zap.

The reference's section V also offers a level trigger: a string of M diodes from VOR to TRIG
in place of C, which fires when the rail passes M VD + VTH. Measured with the kit's dpantenna
(10 x 10 um) and a 10/0.45 um threshold NMOS behind the clamp's 80 kohm TRIG load, it has no
window between the 3.6 V supply and the 5.0 V rows at these corners:

| diodes | tt | ss_cold | ss_hot | ff_hot | spread |
|---|---|---|---|---|---|
| M = 4 | 3.47 V | 4.03 V | 2.94 V | 2.78 V | 2.78-4.03 V |
| M = 5 | 4.18 V | 4.85 V | 3.51 V | 3.35 V | 3.35-4.85 V |
| M = 6 | 4.88 V | 5.66 V | 4.08 V | 3.91 V | 3.91-5.66 V |
| M = 7 | 5.58 V | 6.47 V | 4.64 V | 4.47 V | 4.47-6.47 V |

`make dstring` (runs/dstring.txt, `rec_dstring` bench, kit devices only, DC). One diode drops
0.59 V (105 C) to 0.84 V (-40 C) at the trip current, and the threshold moves from 0.41 V
(ff_hot) to 0.62 V (ss_cold), so every M spreads 1.5 V or more over the corners against the
1.4 V it would have to fit. M = 5 comes closest: hot, it trips below a 3.6 V supply (3.35 V
at ff and 3.51 V at ss, 105 C), so it would fire in standby. The kit's diode model is fitted in reverse bias, so these forward drops are the
model's. The variant is not built.

## On a live chip

The specification's rows start unpowered or ramp one domain at 10 us. On a live chip the
clamp also meets a domain that is switched off while the other runs, a bump on a powered
supply, and a supply that comes up fast.

**Power-down isolation.** With one domain at 3.6 V and the other off, VOR sits on the live
supply, and the off side's cross PMOS, whose gate is also on the live supply, leaks VOR into
the dead rail at Vgs = 0. An off-rail bleeder for each domain in the steering cell (an
inverter of that rail on VOR driving a 1/4 um NMOS from the rail to VSS1) holds a dead rail
at ground while the other is up, and returns the leak to the live domain's ground. It lets go
once its own supply passes about 0.76 V, so a domain that powers up while the other is up
draws at most about 30 uA through it (schematic devices, ff, 105 C).

| corner | into the off domain, its rail at 0 V | the off rail, open through 1 Mohm |
|---|---|---|
| tt | 1.6 nA | 0.02 mV |
| ss_cold | 0.001 nA | under 0.001 mV |
| ss_hot | 46 nA | 0.9 mV |
| ff_hot | 430 nA | 6.6 mV |
| limit | 100 nA at tt (iso_off_current_tt), 2 uA at every corner (iso_off_current) | 0.3 V (iso_open_rail) |

`signoff sim signoff/norquad.toml iso_off --corner C` (rows in `signoff run`), every leaf
extracted, the worse of the two ways round, read 3-4 ms into a settled transient. Without the
bleeders the open rail sat at 0.32 V at ff_hot (`doc/design-notes.md`).

**Powered bump.** On a powered chip the macro does not clamp below drain breakdown. TRIG
receives only the part of VOR's rise above its powered level, while the first inverter's trip
rises with VOR, so with both domains at 3.6 V (each behind 2 ohm and 1 nH) the smallest bump
that fires the clamp is about 3 V:

| corner | bump on VDD1, 1 / 5 / 10 ns edge | bump on VDD2, 1 / 5 / 10 ns edge | highest pin voltage |
|---|---|---|---|
| tt | +3.38 / +3.38 / +3.42 V | +3.42 / +3.42 / +3.45 V | 6.37-6.63 V |
| ss_cold | +3.21 / +3.21 / +3.24 V | +3.24 / +3.24 / +3.24 V | 6.33-6.58 V |
| ss_hot | +2.82 / +2.82 / +2.82 V | +2.82 / +2.82 / +2.86 V | 6.17-6.38 V |
| ff_hot | +3.14 / +3.17 / +3.17 V | +3.17 / +3.17 / +3.21 V | 6.22-6.44 V |

`make bump` (runs/bump.txt, `benches/bump.sp`, every leaf extracted): a trapezoid bump with
100 ns flat top in series with one supply, bisected to 35 mV; fired means a BigFET's
gate-source voltage passes 1 V. The pin then stands well past BVDSS (5.3 V) and the receivers'
5.0 V, past about 6 V, where the kit's hv transistors carry no breakdown or snapback model, so
these pin voltages are not what silicon would show. At the first firing bump the gates pass
1 V only briefly (below it again 25-68 ns after the bump's start), and in every case the clamp
lets go with the supplies on. A trip low enough to fire by 5.0 V would sit near the hold's
floor and fire on supply noise; "Analysis of active-clamp response to power-on ESD: power
supply integrity and performance tradeoffs" (Mertens et al., IEEE Transactions on Device
and Materials Reliability, 2015) analyses what such a clamp costs a powered supply.

**Fast power-up and the on-time.** A 1 us ramp fires the clamp and a 3 us ramp does not
("Power-up and standby"). The trigger's time constant sets both the ramp a supply may have
and the on-time, which has to reach 450 ns, the time after which the largest rated stress
(2 A, with its 150 ns decay) is below 0.1 A. Today's on-time, the time TRIG stays above half
of VOR under 1 A held (det_ontime), is 970-1,397 ns:

| corner | transistors | model | error |
|---|---|---|---|
| tt | 1,165 ns | 1,124 ns | -3.6 % |
| ss_cold | 1,397 ns | 1,056 ns | -24.5 % |
| ss_hot | 1,388 ns | 1,150 ns | -17.2 % |
| ff_hot | 970 ns | 952 ns | -1.8 % |

Transistors: `signoff sim signoff/norquad.toml det_ontime --corner C`, every leaf extracted;
model: `model/decks/det_ontime.sp` on each corner's fitted card, option off (both in `make
shutoff`). At the ss corners the model's TRIG falls faster while fired; the cause is not found.

A trigger fast enough to pass a 1 us ramp would let its hold decay in about 0.35 us, so the
present detector cannot serve both. The model carries a timed shut-off as an option (off by
default): the hold becomes a latch and a second RC, started when the clamp fires, ends it.
On the model a window exists at every corner: with TRIG's ramp time constant at 87-240 ns and
the timer's RC at 2.0-3.2 us, the 1 us ramp on one domain or both stays under 0.73 mA, the
on-time is 1.02-1.98 us, and every row the model can judge is met. The let-go row, whose
current falls over 1 us, sets the timer, not the 450 ns on-time. The transistors draw 5 to 15
times the model's current on a 3 us ramp today, so the hot-plug edge must be confirmed on a
drawn variant; the shut-off is not drawn (`make shutoff`, runs/shutoff.txt, model on each
corner's fitted card; `doc/design-notes.md`, "Hot plug against on-time").

## Coupling and isolation between the domains

Each cross BigFET puts its 11 pF drain-source MIM and its drain junction straight between
one domain's supply and the other's ground (M12: VDD1-VSS2, M21: VDD2-VSS1). The `ac_iso`
bench measures this with both domains powered (`signoff sim signoff/norquad.toml ac_iso
--corner C`; every leaf extracted):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| C, VDD1 to VSS2 | 12.6 pF | 13.6 pF | 13.7 pF | 11.5 pF |
| C, VDD2 to VSS1 | 13.9 pF | 14.9 pF | 14.8 pF | 12.6 pF |
| C, VDD1 to VDD2 | 4.9 pF | 4.9 pF | 5.0 pF | 5.0 pF |
| C, VSS1 to VSS2 | 7.5 pF | 7.3 pF | 8.0 pF | 7.9 pF |
| C, VDD1 to VSS1 (decoupling) | 12.7 pF | 13.8 pF | 13.8 pF | 11.7 pF |
| C, VDD2 to VSS2 (decoupling) | 30.6 pF | 31.7 pF | 32.5 pF | 29.3 pF |
| isolation, 1 / 10 / 100 MHz | -107 / -87 / -67 dB | -107 / -87 / -67 dB | -107 / -87 / -67 dB | -107 / -87 / -67 dB |
| VDD1 ripple reaching VDD2, 1 / 10 / 100 MHz | -85 / -64 / -44 dB | -85 / -64 / -44 dB | -84 / -64 / -44 dB | -85 / -64 / -44 dB |

The capacitances are taken at 10 MHz between one pin and another with every other pin at AC
ground (they change by less than 10 % from 1 to 100 MHz). The isolation is |S21| between a
50 ohm port across VDD1-VSS1 and one across VDD2-VSS2, both grounds joined at the board and
each supply behind 2 ohm; the ripple figure is how much of a ripple on VDD1 appears on VDD2
when VDD2 is held only by its own 2 ohm supply. With the grounds joined, the 12-14 pF from a
supply to the other domain's ground only loads each supply, and the coupling that remains
goes mostly through the steering pair (VDD1-VDD2, about 5 pF, most of it the drawn pair's
straps). If the grounds are joined only through package inductance, the 12-14 pF cross
capacitance carries the ground bounce of one domain into the other: at 100 MHz 13 pF is about
120 ohm, which the integrator should weigh against the package's ground impedance. These
figures come from the top netlist on the extracted leaves; the drawn macro's buses lie over
one another and add their own capacitance, which this bench does not carry (the macro's
extracted netlist has it).

## The drawn macro

The macro is one GDS cell, `norquad`, 299.0 x 412.5 um (0.1233 mm2), drawn by
`layout/norquad.tcl` from the seven leaves (`make macro`, which also writes its LEF abstract,
build/lef/norquad.lef). It passes the kit's DRC and matches its netlist in LVS
(`signoff run signoff/norquad_macro.toml`). The plan's area budget is 0.12 mm2; the drawn box
is 2.8 % over it (listed as `macro_area` in signoff/pending).

![the drawn macro](layout_norquad.png)

The four BigFETs stand in two rows of two: supply VDD1 on the west column (M11, M12), VDD2 on
the east (M21, M22), ground VSS1 in the south row and VSS2 in the north row. The ground diodes
fill the channel between the rows, and their TopMetal1, bridged to the BigFETs' source bars,
forms the two ground bands. Each supply is a TopMetal2 sheet over its column, which reaches
every drain plate through TopVia2 and runs over the ground bands. The drivers sit over the
north row and the steering pair and the detector on top.

| pin | metal | edge | labelled span | width along the edge |
|---|---|---|---|---|
| VDD1 | TopMetal2 | west | y 142.0-200.0 um | 58 um |
| VSS2 | TopMetal2 | west | y 106.0-137.0 um | 31 um |
| VSS1 | TopMetal2 | east | y 88.0-123.0 um | 35 um |
| VDD2 | TopMetal2 | east | y 20.0-80.0 um | 60 um |

The pins of each cross path sit together: VDD1 and VSS2 on the west edge, VDD2 and VSS1 on
the east edge, and each supply pin lies over its cross path's ground band. The narrowest pin
(VSS2, 31 um) carries 32 mA/um at 1 A and 65 mA/um at 2 A, against the kit's DC rating of
16 mA/um for TopMetal2 (kit technology LEF); the kit gives no pulse rating.

Beside each ground diode, where the diode is shorter than its BigFET, the band of the
diode's own ground runs on along its bar and the other ground fills the rest, so that every
band is at least 14 um wide along its length.

The top script prints every bus leg with its resistance at 27 C and its inductance
(build/magic/norquad.log). A cross path's two legs lie one over the other and are taken as a
bar over its return plane, 5.5 um from TopMetal1 to TopMetal2 (mu0 h l / w). Every other
leg has no return beside it and is taken as a bar alone (its partial self-inductance), which
overstates its loop. A leg across a column of the sheet's holes counts 3 um of it at a fifth
of its width. The top netlist (`cells/norquad.spice`) carries each leg as a resistor and an
inductor in series, and `tests/layout/rails.tcl` holds the two to each other.

| leg | metal | length | squares | resistance | inductance |
|---|---|---|---|---|---|
| VDD1 pin to M12 (cross, over VSS2) | TopMetal2 | 68.7 um | 1.80 | 19.8 mohm | 12.5 pH |
| VSS2 pin to M12 (cross) | TopMetal1 | 68.7 um | 1.99 | 35.8 mohm | 13.7 pH |
| VDD2 pin to M21 (cross, over VSS1) | TopMetal2 | 76.9 um | 1.88 | 20.7 mohm | 13.0 pH |
| VSS1 pin to M21 (cross) | TopMetal1 | 76.9 um | 2.23 | 40.1 mohm | 15.4 pH |
| VDD1 pin down to M11 | TopMetal2 | 127.2 um | 1.04 | 11.5 mohm | 36.4 pH |
| VDD2 pin up to M22 | TopMetal2 | 135.2 um | 1.05 | 11.6 mohm | 38.9 pH |
| VDD1 pin up to the steering pair | TopMetal2 | 183.8 um | 1.46 | 16.0 mohm | 62.6 pH |
| VDD2 pin up to the steering pair | TopMetal2 | 300.3 um | 2.28 | 25.0 mohm | 125.7 pH |
| VSS2 band, M12 to the column gap | TopMetal1 | 86.4 um | 2.86 | 51.4 mohm | 39.1 pH |
| VSS2 band, column gap to M22 | TopMetal1 | 67.1 um | 4.51 | 81.2 mohm | 35.3 pH |
| VSS1 band, M21 to the column gap | TopMetal1 | 77.8 um | 2.53 | 45.5 mohm | 33.5 pH |
| VSS1 band, column gap to M11 | TopMetal1 | 77.8 um | 4.87 | 87.6 mohm | 42.2 pH |
| VSS1 band, M11 to the west edge (drv1, steering ring, detector) | TopMetal1 | 64.4 um | 4.60 | 82.8 mohm | 34.0 pH |

Each clamp path's rails, pin to pin at 27 C, with the BigFET's own drain (7.5 mohm) and
source (12.5 mohm) straps:

| path | rails | inductance |
|---|---|---|
| VDD1-VSS2 (cross, through M12) | 75.6 mohm | 26.2 pH |
| VDD2-VSS1 (cross, through M21) | 80.8 mohm | 28.4 pH |
| VDD1-VSS1 (through M11) | 204.7 mohm | 127.5 pH |
| VDD2-VSS2 (through M22) | 200.0 mohm | 127.0 pH |

All four stay under the plan's 0.23 ohm. The cross paths, whose pins sit together, are the
short ones; a same-domain path runs from one edge to the other along its ground band. Every
row of the clamp runs on these rails (`signoff run signoff/norquad.toml`). Set to zero in a
scratch copy, the buses give back 0.06 V of cdm_peak and 0.07 V of cross_clamp_1a at ss_hot
(design notes, "Drawn buses: what they cost on the rows").

The macro's own rows run on the macro extracted whole, with each pin through its cross
path's leg (`signoff run signoff/norquad_macro.toml`, extracted layout):

| row | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| macro_cross_clamp_1a (1 A, 100 ns, 10 ns rise) | 2.14 V | 2.14 V | 2.45 V | 2.18 V | 5.0 V |
| macro_cdm_peak (1 A, 5 ns, 200 ps rise) | 4.00 V | 4.03 V | 4.52 V | 4.09 V | 5.0 V |

## The model

`model/norquad.va` is a behavioural model for system-level simulation, compiled with
OpenVAF. Its parameters are fitted at each corner from runs of the blocks themselves
(`model/model.tcl`, the `model` bench): each path on its self-biased gate at 0.75 and
1.25 A, the BigFET's knee and body diode, the ground diodes at 50 and 250 mA, the steering
pair, the detector's step and decay, and the drivers' trip. It then runs the 1 A
cross-domain stress beside the whole clamp:

| corner | model | transistors | error | tau (fired) | path Ron, V0 |
|---|---|---|---|---|---|
| tt | 2.178 V | 2.156 V | 1.02 % | 594 ns | 1.38 ohm, 1.13 V |
| ss_cold | 2.175 V | 2.161 V | 0.66 % | 519 ns | 1.46 ohm, 1.11 V |
| ss_hot | 2.504 V | 2.468 V | 1.47 % | 598 ns | 1.64 ohm, 1.26 V |
| ff_hot | 2.232 V | 2.198 V | 1.57 % | 522 ns | 1.38 ohm, 1.16 V |

`signoff run signoff/norquad.toml` (row model_agreement, at most 10 %), transistors with every
leaf extracted, drawn buses. Ron and V0 are the self-biased path's own, rails included (each
path's bus legs from the top netlist, summed from pin to pin); in the whole clamp
the second path through the other ground lowers the voltage at 1 A. Over the sweep
(runs/sweep.txt) the model stays within 1.6 % at 1 A on every supply path and within 3.6 % at
2 A on the VDD1 paths; on the VDD2 paths at 2 A the transistors ring (see "Clamp paths") and
the model, which has no steering pair to ring, reads up to 18 % low (tt). Its straight-line
path reads 5-13 % high at 0.25 A, and on the ground-to-ground path, which no block run covers
whole (the fit takes the ground diodes, the body diodes and the return from separate runs),
it is off by up to 10 % (ss_cold, 2 A). On ramps that fire the clamp (100 ns to 1 us) the
model's peak current is within 2.1 % of the transistors' on one domain and within 8 % on both
together; at 3 us it reads 68-93 % low, since it has no shoot-through in the first inverter,
and at 10 us about twice the transistors', since it has no subthreshold steering (runs/sweep.txt,
runs/dr6.txt). Its standby current leaves out the BigFETs' off current. Its diode pair
(parameter wdiode, 0.025, the diode pair's width over the cross pair's) lets VOR follow two
supplies that ramp together. The timed shut-off (parameter shutoff, off by default) leaves
every other equation as it is ("On a live chip"). The model's gates follow
TRIG at once: it does not carry the drivers' slow gate release, so it is no guide to the
let-go.

![TLP I-V](tlp_iv.png)

## Where the figures come from

| figures | run | view |
|---|---|---|
| rows, path voltages at 1 A, vf-TLP, ramp rows, model agreement, let-go, latch | `signoff run signoff/norquad.toml`, all four corners | every leaf extracted, the drawn buses in the top netlist |
| every path under the 200 ps edge | `signoff sim signoff/norquad.toml vftlp_paths --corner C` | as above |
| paths at 0.25, 1 and 2 A; ramps at 100 ns to 100 us; model sweeps | `make sweep` (runs/sweep.txt) | model, and as above for the transistor points |
| crossings | `make crossings` (runs/crossings.txt) | as above |
| recorded cases, on-time, VOR wells, the VSS1 diode's injection | `make recorded` (runs/recorded.txt) | as above |
| hold margin, latch under mismatch | `make hold` (runs/hold.txt) | as above |
| diode-string window | `make dstring` (runs/dstring.txt) | kit devices |
| model against transistors on a ramp and a preset-VOR zap | `make dr6` (runs/dr6.txt) | model and as above |
| coupling and isolation | `signoff sim signoff/norquad.toml ac_iso --corner C` | as above |
| power-down isolation | `signoff run signoff/norquad.toml` (rows iso_off_current, iso_off_current_tt, iso_open_rail) | as above |
| powered bump | `make bump` (runs/bump.txt) | as above |
| on-time beside the model, timed shut-off study | `make shutoff` (runs/shutoff.txt) | model, and as above for det_ontime |
| standby at each temperature | `signoff sim signoff/norquad.toml standby --corner C` | as above |
| cell areas, block rows | `signoff run signoff/norquad_CELL.toml` | drawn layout, extracted |
| macro box, pins, buses, isolated p-well size | `make macro` (build/magic/norquad.log) | drawn layout |
| macro's DRC, LVS, LEF and its 1 A cross stresses (100 ns and 200 ps rise) | `signoff run signoff/norquad_macro.toml` | the macro extracted whole, drawn buses' rails at its pins |
| via counts | the cells' GDS from `make layout` | drawn layout |
| plots | `make plots` (`doc/plot_datasheet.py`, `doc/plot_layout.py`) | as the run each plot names |
