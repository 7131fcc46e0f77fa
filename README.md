# Norquad

Norquad is a cross-domain ESD clamp macro for IHP SG13G2 mixed-signal chips that separate a
3.3 V I/O domain (VDD1, VSS1) from an isolated 3.3 V PLL domain (VDD2, VSS2). It uses the
quad-clamp technique of "Quad-SCR Device for Cross-Domain ESD Protection" (Altolaguirre and
Ker, IEEE Transactions on Electron Devices, 2016): one shared CR trigger, fed from the
higher of the two supplies, fires all four supply-to-ground clamps at once, so a zap between
any supply and either ground finds a direct clamp plus a return through the other ground.
SG13G2 and ngspice have no snapback or SCR model, so each of the reference's SCR paths is an
sg13_hv NMOS BigFET here; a MOSFET conducts as soon as its gate is up, which suits fast
(CDM-like) edges. Its main figure: VDD1-to-VSS2 clamp voltage under 1 A, 100 ns, 10 ns rise.

Status: the macro is drawn and every row runs with its drawn buses. Its top cell, `norquad`
(299.0 x 412.5 um, 0.1233 mm2), places the seven drawn leaves and holds the VSS2 isolated
p-well, the buses and four pins; it passes the kit's DRC and LVS as one GDS, has a LEF
abstract, and meets its two rows on the macro extracted whole, the 1 A cross stress and the
200 ps cross stress at its pins (`signoff run signoff/norquad_macro.toml`). Every locked row
runs on the extracted leaves under the top netlist `cells/norquad.spice`, which carries each
bus leg that the top script prints as a resistor and an inductor, and every locked row, the
model's agreement and cdm_peak's 5.0 V target are met at all four signed-off corners. Two
plan figures are missed and listed: the steering pair's own row, steer_drop, on the 200 ps
edge at ss_cold by 1.7 mV after four recorded attempts, so its configuration ends SIGNOFF
OPEN; and the area budget of 0.12 mm2, by 2.8 %. Outside the rows, at 2 A into VDD2 the
steering pair rings against the bus legs that feed it (listed, `steer_ringing`).

On a live chip: with one domain at 3.6 V and the other off, at most 430 nA (ff_hot) flows
into the off domain and an off rail left open through 1 Mohm stays under 7 mV, held down by
an off-rail bleeder for each supply in the steering cell (project rows iso_off_current,
iso_off_current_tt and iso_open_rail). On a powered chip the macro does not clamp below drain
breakdown: the smallest bump on a 3.6 V supply that fires it is +2.8 to +3.45 V (`make
bump`). A supply ramp of 1 us fires the clamp and one of 3 us does not (`make sweep`). A
timed shut-off that would let a faster trigger keep its on-time has a window on the model
(`make shutoff`) and is not drawn. The integrator's datasheet is
`doc/datasheet.md`. Open items: `signoff/pending`.

![the drawn macro](doc/layout_norquad.png)

| pin | metal | edge | labelled span |
|---|---|---|---|
| VDD1 | TopMetal2 | west | y 142.0-200.0 um |
| VSS2 | TopMetal2 | west | y 106.0-137.0 um |
| VSS1 | TopMetal2 | east | y 88.0-123.0 um |
| VDD2 | TopMetal2 | east | y 20.0-80.0 um |

The four BigFETs stand in two rows of two, VDD1 on the west column and VDD2 on the east,
VSS1 in the south row and VSS2 in the north row; the ground diodes fill the channel between
the rows and their TopMetal1 forms the two ground bands; each supply is a TopMetal2 sheet over
its column. The drivers sit over the north row, drv2's NMOS half inside the isolated p-well
and its PMOS half lifted out of it, and the steering pair and the detector take the top. The
pins of each cross path sit together on one edge.

## Block diagram

```
 VDD1 --+-- norquad_steer: diode pair + cross-coupled PMOS pair --+-- VOR
        |   (one n-well on VOR, p+ ring on VSS1, outer ring),    |
        |   off-rail bleeders VDD1->VSS1, VDD2->VSS1             |
 VDD2 --+--------------------------------------------------------+
                                                                 |
        VOR --- C 5 pF (cap_cmim) --- TRIG --+-- R1 266 k (rppd) --- VSS1     norquad_detector
                                             +-- R2 266 k (rppd) --- VSS2
        TRIG --> drv1 (ground VSS1) --> G1     each driver: norquad_driver_pmos (inverters'
        TRIG --> drv2 (ground VSS2) --> G2     PMOS, n-well on VOR) + norquad_driver_nmos
                                               (inverters' NMOS, pull-up, pull-down, 400 k
                                               hold from OUT back to TRIG)

 BigFETs (norquad_bigfet, 3,000 um sg13_hv NMOS + 11 pF D-S MIM each):
   M11 VDD1->VSS1 (G1)   M21 VDD2->VSS1 (G1)   M12 VDD1->VSS2 (G2)   M22 VDD2->VSS2 (G2)
 VSS1 -- norquad_gnddiode_vss1 + norquad_gnddiode_vss2: diode-connected NMOS, anti-parallel -- VSS2
 VSS2 devices (M12, M22, drv2's NMOS half, norquad_gnddiode_vss2) in an isolated p-well
 (kit isolbox), its ring and nBuLay on VDD2.
```

| cell | content | size (um) |
|---|---|---|
| norquad_steer | cross pair 8,000 um each, diode pair 200 um each (sg13_hv PMOS), one n-well on VOR in a p+ ring on VSS1 and an outer n-well ring on VOR; an off-rail bleeder for each supply (inverter of 1/10 and 1/1 um, bleeder of 1/4 um, sg13_hv) in the corners beside the diode pair | 184.6 x 112.4 |
| norquad_detector | 4 x 1.27 pF cap_cmim; R1, R2 (266 kohm) as 12 rppd segments each, interdigitated with end dummies | 106.7 x 106.6 |
| norquad_driver_nmos | inverter 1's NMOS (200 um), inverter 2's NMOS (2/10 um), 26 kohm pull-up, 30 kohm pull-down, 400 kohm hold from OUT to IN; p+ rings on VSS | 129.8 x 32.4 |
| norquad_driver_pmos | inverter 1's PMOS (600 um), inverter 2's PMOS (2,000/0.4 um), one n-well on VOR; no ground net | 116.4 x 22.7 |
| norquad_bigfet | 3,000 um sg13_hv NMOS in two rows of 100 fingers, 9 x 1.2 pF D-S cap_cmim over them, 68 TopVia1 cuts on each drain island | 108.8 x 94.4 |
| norquad_gnddiode_vss1 | 3,000 um diode-connected sg13_hv NMOS, VSS2 to VSS1, body on VSS1 (substrate) | 88.4 x 36.4 |
| norquad_gnddiode_vss2 | the same, VSS1 to VSS2, body on VSS2 (isolated p-well) | 88.4 x 36.4 |

Sizes are the cells' boxes as `make layout` draws them (`doc/layout_*.png`). The leaves
alone are 0.093 mm2, the drawn macro 0.1233 mm2 (`make macro`, build/magic/norquad.log). The
steering pair and the driver's PMOS half are the only leaves with an n-well (on VOR), and
the macro keeps each of them at least 2.8 um from the isolation ring and 3.3 um from the
nBuLay.

## Results

The figures below come from `signoff run signoff/norquad.toml` (whole, all four corners),
with every leaf extracted from its layout (capacitance only) and the drawn macro's buses in
the top netlist; "extracted" in the table means that view. "tt" is 3.3 V and 27 C; powered rows run at
3.6 V as the specification asks. The command in the last column gives the row at tt alone.
Every figure is from `.ci/run` on a clean clone of this tree.

| row | limit | tt | worst of tt, ss_cold, ss_hot, ff_hot | view | status | command at tt |
|---|---|---|---|---|---|---|
| cross_clamp_1a (1 A, VDD1-VSS2, 20-100 ns) | <= 5.0 V | 2.16 V | 2.47 V (ss_hot) | extracted | met | `make tlp` |
| same_clamp_1a (1 A, VDD1-VSS1) | <= 4.5 V | 2.20 V | 2.53 V (ss_hot) | extracted | met | `signoff sim signoff/norquad.toml tlp_same --corner tt` |
| receiver_vgs (VDD2-domain receiver) | <= 5.0 V | 2.16 V | 2.47 V (ss_hot) | extracted | met | `make tlp` |
| cdm_peak (1 A, 5 ns, 200 ps rise) | <= 6.0 V | 4.10 V | 4.54 V (ss_hot) | extracted | met, 1.46 V margin | `signoff sim signoff/norquad.toml vftlp_cross --corner tt` |
| cdm_peak_drawn (the same figure against the plan's target on the drawn buses, project row) | <= 5.0 V | 4.10 V | 4.54 V (ss_hot) | extracted | met, 0.46 V margin | same |
| fires_all_four (four zap directions) | >= 1.0 V | 1.50 V | tt only | extracted | met | `signoff sim signoff/norquad.toml fire --corner tt` |
| fires_cross (1 A cross) | >= 1.0 V | 1.50 V | 1.46 V (ff_hot) | extracted | met | `make tlp` |
| ramp_peak (10 us ramp, 8 samples) | <= 5 mA | 0.032 mA | tt only (samples) | extracted | met | `signoff sim signoff/norquad.toml ramp --corner tt` |
| ramp_settle (8 samples) | <= 1 uA | 4.4e-7 uA | tt only (samples) | extracted | met | same |
| ramp_gates_off (8 samples) | <= 0.2 V | 0.035 V | tt only (samples) | extracted | met | same |
| leak_tt (3.6 V, 27 C) | <= 200 nA | 1.9 nA | tt only | extracted | met | `signoff sim signoff/norquad.toml standby --corner tt` |
| leak_ff_hot (3.6 V, 105 C) | <= 20,000 nA | - | 841 nA (ff_hot) | extracted | met | `signoff sim signoff/norquad.toml standby --corner ff_hot` |
| iso_off_current (one domain at 3.6 V, into the other, off at 0 V; project row) | <= 2,000 nA | 1.6 nA | 430 nA (ff_hot) | extracted | met | `signoff sim signoff/norquad.toml iso_off --corner tt` |
| iso_off_current_tt (the same at typical; project row) | <= 100 nA | 1.6 nA | tt only | extracted | met | same |
| iso_open_rail (the off rail open through 1 Mohm; project row) | <= 0.3 V | 0.02 mV | 6.6 mV (ff_hot) | extracted | met | same |
| model_agreement (model against transistors, 1 A cross) | <= 10 % | 1.02 % | 1.57 % (ff_hot) | model; extracted | met | `signoff sim signoff/norquad.toml model --corner tt` |
| cross_clamp_2a (stretch, 2 A) | <= 6.0 V | 3.04 V | 3.48 V (ss_hot) | extracted | printed (stretch) | `signoff sim signoff/norquad.toml tlp2a_cross --corner tt` |
| letgo_refires (project row) | 0 | 0 | 0 | extracted | met | `signoff sim signoff/norquad.toml letgo --corner tt` |
| letgo_rail (project row) | <= 0 V | 0 V | 0 V | extracted | met | same |
| latch_release (project row) | <= 5,000 ns | 1,561 ns | 1,714 ns (ss_cold) | extracted | met | `signoff sim signoff/norquad.toml latch --corner tt` |
| latch_gates_off (project row) | <= 0.2 V | 5e-5 V | 1.2e-3 V (ff_hot) | extracted | met | same |

The let-go rows hold 1 A for 100 ns and then let the current fall to zero over 1 us. Each
driver's 400 kohm hold from its output back to TRIG keeps TRIG falling towards 0.4 VOR while
the gates are up, and inverter 2's weak NMOS lets the gates down slowly, so the clamp holds
for 969-1,033 ns and lets go without a step. The latch rows zap the unpowered VDD1 and then
power both domains: the clamp must still let go. It does so because the holds' floor stays
below the drivers' release, by 0.12 V at the thinnest (ff_hot), 0.117-0.129 V over 8 seeded
mismatch samples there (`make hold`, runs/hold.txt). Three attempts at the let-go are recorded
in `doc/design-notes.md`.

Each drawn block also has its own configuration, which passes DRC, LVS, extraction and its
rows on that block alone at all four corners (`signoff run signoff/norquad_CELL.toml`), except
as noted above; steer_drop at one corner is `signoff sim signoff/norquad_steer.toml steer_drop
--corner tt`, det_tau's `signoff sim signoff/norquad_detector.toml det_tau --corner tt`:

| configuration | row | limit | tt | worst corner |
|---|---|---|---|---|
| norquad_macro | macro_cross_clamp_1a: VDD1-to-VSS2 voltage at the pins, 1 A, 100 ns, 10 ns rise, on the macro extracted whole from its GDS, each pin through its drawn bus's resistance and inductance | <= 5.0 V | 2.14 V | 2.45 V (ss_hot) |
| norquad_macro | macro_cdm_peak: the same at 1 A, 5 ns, 200 ps rise (the plan's target on the drawn macro) | <= 5.0 V | 4.00 V | 4.52 V (ss_hot) |
| norquad_steer | steer_drop: VOR's drop below VDD1 on the 1 A, 200 ps edge, from VDD1 = 0.65 V to the pulse's end, VSS2 grounded and VSS1 floating on the ground-diode leaves, loaded by the detector, both drivers and four BigFET gates, through the pair's straps, with the isolated p-well's junctions (isolbox) | <= 0.5 V | 0.463 V | 0.502 V (ss_cold), missed; 0.470 V (ss_hot), 0.417 V (ff_hot) |
| norquad_detector | det_tau: TRIG's decay time constant after a 0.5 V step of VOR from the supply, both grounds at 0 V, TRIG loaded by both drawn drivers (each on two BigFET gates), idle | 500-1,000 ns | 642 ns | 622 ns (ff_hot), 766 ns (ss_hot) |
| norquad_driver (both halves) | drv_edge: output to 2 V into two BigFET gates, 250 ps edge, fed through the steering pair | <= 500 ps | 239 ps | 256 ps (ss_hot) |
| norquad_driver (both halves) | drv_powerup: output during a 10 us supply ramp | <= 0.2 V | 0.038 V | 0.042 V (ss_cold) |
| norquad_bigfet | bigfet_path: D-S voltage at 1 A, gate from the drain through a 2,000 um PMOS | <= 3.5 V | 2.51 V | 2.88 V (ss_hot) |
| norquad_gnddiode (both leaves) | gnddiode_vss1, gnddiode_vss2: each leaf alone at 1 A, 20-100 ns | <= 5.0 V | 2.51 V | 2.88 V (ss_hot) |

Fast edges: vftlp_cross peaks at 4.54 V (ss_hot) with the drawn buses in the top netlist
and at 4.65 V (ss with bcs passives, 105 C) over the crossings (`make crossings`,
runs/crossings.txt); the macro extracted whole peaks at 4.52 V (ss_hot) at its pins. The
same-domain paths, whose rails run from one edge of the macro to the other, peak higher:
4.75 V for VDD1-VSS1 and 4.48 V for VDD2-VSS2 at ss_hot, against 4.05 V for VDD2-VSS1 and
2.18 V between the grounds (`signoff sim signoff/norquad.toml vftlp_paths --corner C`). Each
cross path's rails are 76-81 mohm and 26-28 pH pin to pin, each same-domain path's 200-205
mohm and 127-128 pH (datasheet, "The drawn macro"); with every bus leg set to zero cdm_peak
reads 4.49 V at ss_hot, so the buses cost it 0.06 V (`doc/design-notes.md`).

Recorded outside the rows (`make recorded`, runs/recorded.txt): a zap 10 us after a 1 us
power-down clamps at 2.16 V (tt); a zap with the neighbour domain powered, or with VOR
preset to 3.6 V, does not fire before VDD1 passes BVDSS (design review DR-7); an estimate of
the VOR n-wells' junction to the substrate, which no model here carries, moves cdm_peak by
under 0.01 V. The reference's diode-string trigger has no window over this range (`make
dstring`, runs/dstring.txt) and is not built. The review table is `doc/design_review.rst`.

### Model

`model/norquad.va` (Verilog-A, compiled by OpenVAF) is fitted at each corner by the command
bench `model` (`model/model.tcl`) from runs of the blocks themselves, and then set against
the whole clamp on the 1 A cross-domain stress (row model_agreement, above). `make sweep`
runs the model over 0.25-2 A in the four supply-to-ground directions and between the grounds,
and over supply ramps of 100 ns to 100 us on either domain and on both together, at every
corner, beside transistor points (three stress currents; ramps of 100 ns, 1, 3, 10 and
100 us; runs/sweep.txt). `make dr6` records the model beside the transistors on a 10 us ramp
and a preset-VOR zap (runs/dr6.txt). `make shutoff` sets the model's on-time beside the
transistors and studies a timed shut-off on the model (runs/shutoff.txt).

### Not applicable

The specification's logic rows (a self-checking bench, a reset test in Icarus, the stock
OpenROAD flow and its slack) and its logic fault judge logic. No clock, register or digital
control acts in any Norquad run, so they have nothing to judge, and signoff reports its logic
checks as not applicable.

## Use

Tools the project needs: `signoff` (the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed is on the pending
list), ngspice, OpenVAF, xschem, Magic, KLayout, Tcl, GNU make 4.4 or later, and the IHP
SG13G2 kit under `$PDK_ROOT`. The datasheet's plots need Python with matplotlib
(`pip install matplotlib`).

    make tlp     # the main job: 1 A VDD1-to-VSS2 stress at typical; prints the clamp voltage
    make test    # the tests: build the netlists, layouts and model, run the known-answer
                 # tests of the benches' measurements, the extraction step and the model's
                 # fits, then `signoff run` on each configuration in signoff/

Make runs as many jobs as the machine has cores unless `-j` is given. `make tlp` builds only
the seven leaves (each one's xschem netlist, GDS and extracted netlist), not the macro or the
model. signoff sim reads all three for every leaf that a deck instantiates, and tlp_cross
instantiates all seven through the top netlist. From a fresh clone on this 8-core
machine it takes about 54 s (`time make tlp` with an empty HOME, the median of three
clones). About 20 s of that is the steering pair's leaf, the longest of the seven: Magic
draws it in 4 to 6 s, KLayout adds EXTBlock in 2 s and its extraction takes 12 s. The
remaining 30 s are signoff sim itself, which spends 24 s extracting every leaf again and
matching it to its schematic before the 5 s simulation.

Other targets: `make` (leaf netlists, GDS, extracted netlists, the macro and the model),
`make leaves` (the leaves alone, as `make tlp` builds them),
`make macro` (the macro's GDS, LEF, LVS netlist and extracted netlist), `make recorded`,
`make crossings`, `make hold`, `make dstring`, `make bump`, `make sweep`, `make dr6` and
`make shutoff` (records under
runs/, outside CI), `make plots`
(the datasheet's plots and the layout pictures under doc/; the layout pictures need
`$PYTHON_EXE`, a Python that has KLayout's module).

## Files

- `cells/`: the seven leaf cells as xschem schematics (norquad_steer, norquad_detector,
  norquad_driver_nmos, norquad_driver_pmos, norquad_bigfet, norquad_gnddiode_vss1,
  norquad_gnddiode_vss2), netlisted by xschem into build/netlist; `cells/norquad.spice`, the
  hand-written top level with the bus legs (each a resistor and an inductor, as the top
  script prints them) and the cells' own straps (each with its layer, size and squares), the
  isolbox, the driver (drv1 abutted, drv2 spaced across the isolation ring) and the ground
  diodes joined from their leaves; `cells/connectivity.tcl` writes the macro's LVS netlist
  from it (rails joined, no isolbox).
- `layout/`: one Magic Tcl script per leaf, writing build/gds/CELL.gds, and `norquad.tcl`,
  the macro's top: it places the leaves, draws the isolated p-well, the buses, the joins of
  drv2 and the pins, prints each bus and join, writes the LEF (build/lef/norquad.lef) and each
  pin's rail for the macro's bench (build/layout/norquad_pins.spice); the BigFET and the
  ground diodes draw their finger rows with `rows.tcl`, the two ground diodes share
  `gnddiode.tcl`, and the driver's halves share the helpers in `driver.tcl`; `add_extblock.py` adds the EXTBlock layer that Magic leaves
  out around poly resistors;
  `extract.tcl` and `pex_netlist.tcl` extract each GDS into build/pex/CELL.spice with
  parallel fingers merged (the netlist every row simulates).
- `benches/`: plain ngspice decks; `benches/interface.spice` is the receiver fixture,
  `benches/stress.spice` the 50 ohm stress sources, `benches/isolbox.spice` the isolbox's
  solver knee that every deck with the top netlist applies, and `benches/dstring.spice` the
  diode-string trigger variant (measured, not built).
- `signoff/`: `norquad.limits.toml` (copy of the locked specification), `norquad.toml` (the
  whole clamp), `norquad_steer.toml`, `norquad_detector.toml`, `norquad_driver.toml` (both
  halves), `norquad_bigfet.toml`, `norquad_gnddiode.toml` (both leaves), one per drawn block,
  and `norquad_macro.toml` (the macro: DRC, LVS, extraction and LEF of the top cell, and its
  1 A cross stresses at 100 ns and with a 200 ps rise), kind analog, sharing the corners in `common/drawn_cell.toml`, and
  `pending` (open items).
- `crossings/`: the configuration for the crossing corners run outside CI.
- `model/`: the Verilog-A model (`norquad.va`), its fits (`fit.tcl`), the model bench
  (`model.tcl`) with its block decks (`decks/`), and the drivers of `make sweep`, `make dr6`
  and `make shutoff`.
- `runs/`: records made outside CI (recorded cases, crossings, hold margin, diode-string
  window, powered bump, sweeps, DR-6, timed shut-off), failures kept.
- `tests/faults/`: planted faults, each a patch that signoff applies to a copy: the driver
  with inverter 2 on IN (both halves, schematic and layout alike, caught by cdm_peak), the detector with
  every resistor segment at half length (caught by det_tau, a figure the model takes from
  the blocks), a BigFET row whose gates are left unjoined (caught by LVS) and the macro's
  nBuLay with its channel rectangle left out (caught by the macro's LVS).
- `tests/measures/run.py`, `tests/extract/run.tcl`, `tests/model/` and `tests/cases/`:
  known-answer tests of the benches' measurements (stand-ins for the clamp or its cells made
  of ideal sources), of the extraction's netlist step and of the model's fits and records;
  `tests/layout/joins.tcl` holds drv2's join straps in the top netlist to the drawn ones, and
  `tests/layout/rails.tcl` every bus leg's resistor and inductor to what the top script prints.
  Known misses are listed in `tests/measures/misses.txt`.
- `doc/`: `datasheet.md`, `design_review.rst` (the review table), `design-notes.md` (design
  failures met and fixed), `plot_datasheet.py` and `plot_layout.py` with the pictures they
  make.
- `.ci/run`: CI, which calls `make test`.
