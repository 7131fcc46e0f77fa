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

Status: the detector, the driver and the BigFET are drawn in Magic, pass the kit's DRC and
LVS, and every row runs on their extracted netlists; the steering pair and the ground diodes
are still schematics. Every locked row, the model's agreement among them, and every project
row are met at all four signed-off corners, and `signoff run` ends SIGNOFF PASS on each
configuration. The integrator's datasheet is `doc/datasheet.md`. Open items (plan budgets and
recorded cases outside the rows): `signoff/pending`.

## Block diagram

```
 VDD1 --+-- norquad_steer: diode pair + cross-coupled PMOS pair --+-- VOR
        |                                                        |
 VDD2 --+--------------------------------------------------------+
                                                                 |
        VOR --- C 5 pF (cap_cmim) --- TRIG --+-- R1 266 k (rppd) --- VSS1     norquad_detector
                                             +-- R2 266 k (rppd) --- VSS2
        TRIG --> drv1 (norquad_driver, ground VSS1) --> G1                   inverter 1 + pull-up,
        TRIG --> drv2 (norquad_driver, ground VSS2) --> G2                   inverter 2 + pull-down,
                 each with a 400 k hold from its output back to TRIG          weak inverter-2 NMOS

 BigFETs (norquad_bigfet, 3,000 um sg13_hv NMOS + 11 pF D-S MIM each):
   M11 VDD1->VSS1 (G1)   M21 VDD2->VSS1 (G1)   M12 VDD1->VSS2 (G2)   M22 VDD2->VSS2 (G2)
 VSS1 ---- norquad_gnddiode: two diode-connected NMOS, anti-parallel, 3,000 um each ---- VSS2
 VSS2 devices in an isolated p-well (kit isolbox), its ring on VDD2; rails from the drawn straps.
```

| cell | content | drawn | size |
|---|---|---|---|
| norquad_steer | cross pair 8,000 um each, diode pair 200 um each (sg13_hv PMOS) | no | - |
| norquad_detector | 4 x 1.27 pF cap_cmim; R1, R2 (266 kohm) as 12 rppd segments each, interdigitated with end dummies | yes | 107 x 106 um |
| norquad_driver | inverter 1 (600/200 um), 26 kohm pull-up, inverter 2 (PMOS 2,000/0.4 um, NMOS 2/10 um), 30 kohm pull-down, 400 kohm hold from OUT to IN | yes | 130 x 55 um |
| norquad_bigfet | 3,000 um sg13_hv NMOS in two rows of 100 fingers, 9 x 1.2 pF D-S cap_cmim over them | yes | 102 x 94 um |
| norquad_gnddiode | two diode-connected sg13_hv NMOS, 3,000 um each | no | - |

Sizes are the cells' boxes as `make layout` draws them (`doc/layout_*.png`).

## Results

The figures below come from `signoff run signoff/norquad.toml` (whole, all four corners),
with the detector, driver and BigFET extracted from their layouts (capacitance only) and
the steering pair and ground diodes as schematics; "extracted" in the table means that view.
"tt" is 3.3 V and 27 C; powered rows run at 3.6 V as the specification asks. The command
in the last column gives the row at tt alone.

| row | limit | tt | worst of tt, ss_cold, ss_hot, ff_hot | view | status | command at tt |
|---|---|---|---|---|---|---|
| cross_clamp_1a (1 A, VDD1-VSS2, 20-100 ns) | <= 5.0 V | 2.17 V | 2.49 V (ss_hot) | extracted | met | `make tlp` |
| same_clamp_1a (1 A, VDD1-VSS1) | <= 4.5 V | 2.16 V | 2.48 V (ss_hot) | extracted | met | `signoff sim signoff/norquad.toml tlp_same --corner tt` |
| receiver_vgs (VDD2-domain receiver) | <= 5.0 V | 2.17 V | 2.49 V (ss_hot) | extracted | met | `make tlp` |
| cdm_peak (1 A, 5 ns, 200 ps rise) | <= 6.0 V | 4.64 V | 5.16 V (ss_hot) | extracted | met, 0.84 V margin | `signoff sim signoff/norquad.toml vftlp_cross --corner tt` |
| fires_all_four (four zap directions) | >= 1.0 V | 1.52 V | tt only | extracted | met | `signoff sim signoff/norquad.toml fire --corner tt` |
| fires_cross (1 A cross) | >= 1.0 V | 1.52 V | 1.49 V (ff_hot) | extracted | met | `make tlp` |
| ramp_peak (10 us ramp, 8 samples) | <= 5 mA | 0.033 mA | tt only (samples) | extracted | met | `signoff sim signoff/norquad.toml ramp --corner tt` |
| ramp_settle (8 samples) | <= 1 uA | 2.6e-7 uA | tt only (samples) | extracted | met | same |
| ramp_gates_off (8 samples) | <= 0.2 V | 0.035 V | tt only (samples) | extracted | met | same |
| leak_tt (3.6 V, 27 C) | <= 200 nA | 1.9 nA | tt only | extracted | met | `signoff sim signoff/norquad.toml standby --corner tt` |
| leak_ff_hot (3.6 V, 105 C) | <= 20,000 nA | - | 841 nA (ff_hot) | extracted | met | `signoff sim signoff/norquad.toml standby --corner ff_hot` |
| model_agreement (model against transistors, 1 A cross) | <= 10 % | 0.76 % | 1.17 % (ff_hot) | model; extracted | met | `signoff sim signoff/norquad.toml model --corner tt` |
| cross_clamp_2a (stretch, 2 A) | <= 6.0 V | 3.08 V | 3.57 V (ss_hot) | extracted | printed (stretch) | `signoff sim signoff/norquad.toml tlp2a_cross --corner tt` |
| letgo_refires (project row) | 0 | 0 | 0 | extracted | met | `signoff sim signoff/norquad.toml letgo --corner tt` |
| letgo_rail (project row) | <= 0 V | 0 V | 0 V | extracted | met | same |
| latch_release (project row) | <= 5,000 ns | 1,526 ns | 1,702 ns (ss_cold) | extracted | met | `signoff sim signoff/norquad.toml latch --corner tt` |
| latch_gates_off (project row) | <= 0.2 V | 5e-5 V | 1.2e-3 V (ff_hot) | extracted | met | same |

The let-go rows hold 1 A for 100 ns and then let the current fall to zero over 1 us. Each
driver's 400 kohm hold from its output back to TRIG keeps TRIG falling towards 0.4 VOR while
the gates are up, and inverter 2's weak NMOS lets the gates down slowly, so the clamp holds
for 969-1,033 ns and lets go without a step. The latch rows zap the unpowered VDD1 and then
power both domains: the clamp must still let go. Three attempts at the let-go are recorded in
`doc/design-notes.md`.

Each drawn cell also has its own configuration, which passes DRC, LVS, extraction and one
row on that block alone at all four corners (`signoff run signoff/norquad_CELL.toml`):

| cell | row | limit | tt | worst corner |
|---|---|---|---|---|
| norquad_detector | det_tau: TRIG's decay time constant, both grounds at 0 V, TRIG loaded by the drivers' first inverters and holds | 200-1,000 ns | 372 ns | 268 ns (ff_hot), 605 ns (ss_cold) |
| norquad_driver | drv_edge: output to 2 V into two BigFET gates, 250 ps edge | <= 500 ps | 325 ps | 329 ps (ss_cold) |
| norquad_bigfet | bigfet_path: D-S voltage at 1 A, gate from the drain through a 2,000 um PMOS | <= 3.5 V | 2.51 V | 2.88 V (ss_hot) |

Fast-edge margin: vftlp_cross peaks at 5.16 V (ss_hot) at the four corners and at 5.29 V
(ss with bcs passives, 105 C) over the crossings (`make crossings`, runs/crossings.txt),
against 6.0 V and the plan's 5.5 V target on the extracted cells. The macro's pad stems are
not drawn. With 27 pH in each stem (TopMetal2, 60 x 20 um, argued in `benches/rec_stem_l.sp`)
the peak seen at the pads is 4.83 V at tt and 4.97 V at ff_hot against 4.64 and 4.78 V at the
pins (`make recorded`, runs/recorded.txt).

Recorded outside the rows (`make recorded`, runs/recorded.txt): a zap 10 us after a 1 us
power-down clamps at 2.17 V (tt); a zap with the neighbour domain powered, or with VOR
preset to 3.6 V, does not fire before VDD1 passes BVDSS (design review DR-7). The review
table is `doc/design_review.rst`.

### Model

`model/norquad.va` (Verilog-A, compiled by OpenVAF) is fitted at each corner by the command
bench `model` (`model/model.tcl`) from runs of the blocks themselves, and then set against
the whole clamp on the 1 A cross-domain stress (row model_agreement, above). `make sweep`
runs the model over 0.25-2 A in the four supply-to-ground directions and between the grounds,
and over supply ramps of 100 ns to 100 us, at every corner, each beside three transistor
points (runs/sweep.txt). `make dr6` records the model beside the transistors on a 10 us ramp
and a preset-VOR zap (runs/dr6.txt).

### Not applicable

The specification's logic rows (a self-checking bench, a reset test in Icarus, the stock
OpenROAD flow and its slack) and its logic fault judge logic. No clock, register or digital
control acts in any Norquad run, so they have nothing to judge, and signoff reports its logic
checks as not applicable.

## Use

Tools the project needs: `signoff` (the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed is on the pending
list), ngspice, OpenVAF, xschem, Magic, KLayout, Tcl, GNU make, and the IHP SG13G2 kit under
`$PDK_ROOT`. The datasheet's plots need Python with matplotlib (`pip install matplotlib`).

    make tlp     # the main job: 1 A VDD1-to-VSS2 stress at typical; prints the clamp voltage
    make test    # the tests: build the netlists, layouts and model, run the known-answer
                 # tests of the benches' measurements, the extraction step and the model's
                 # fits, then `signoff run` on each configuration in signoff/

Other targets: `make` (leaf netlists, GDS, extracted netlists and the model), `make recorded`,
`make crossings`, `make sweep` and `make dr6` (records under runs/, outside CI), `make plots`
(the datasheet's plots and the layout pictures under doc/; the layout pictures need
`$PYTHON_EXE`, a Python that has KLayout's module).

## Files

- `cells/`: the five leaf cells as xschem schematics (norquad_steer, norquad_detector,
  norquad_driver, norquad_bigfet, norquad_gnddiode), netlisted by xschem into build/netlist;
  `cells/norquad.spice`, the hand-written top level with the rail resistors (each with its
  layer, size and squares) and the isolbox.
- `layout/`: one Magic Tcl script per drawn cell, writing build/gds/CELL.gds;
  `add_extblock.py` adds the EXTBlock layer that Magic leaves out around poly resistors;
  `extract.tcl` and `pex_netlist.tcl` extract each GDS into build/pex/CELL.spice with
  parallel fingers merged (the netlist every row simulates).
- `benches/`: plain ngspice decks; `benches/interface.spice` is the receiver fixture,
  `benches/stress.spice` the 50 ohm stress sources.
- `signoff/`: `norquad.limits.toml` (copy of the locked specification), `norquad.toml` (the
  whole clamp), `norquad_detector.toml`, `norquad_driver.toml`, `norquad_bigfet.toml` (one
  per drawn cell, kind analog, sharing the corners in `common/drawn_cell.toml`), `pending`
  (open items).
- `crossings/`: the configuration for the crossing corners run outside CI.
- `model/`: the Verilog-A model (`norquad.va`), its fits (`fit.tcl`), the model bench
  (`model.tcl`) with its block decks (`decks/`), and the drivers of `make sweep` and `make dr6`.
- `runs/`: records made outside CI (recorded cases, crossings, sweeps, DR-6), failures kept.
- `tests/faults/`: planted faults, each a patch that signoff applies to a copy: the driver
  with inverter 2 on IN (schematic and layout alike, caught by cdm_peak), the detector with
  every resistor segment at half length (caught by det_tau, a figure the model takes from
  the blocks) and a BigFET row whose gates are left unjoined (caught by LVS).
- `tests/measures/run.py`, `tests/extract/run.tcl`, `tests/model/` and `tests/cases/`:
  known-answer tests of the benches' measurements (stand-ins for the clamp or its cells made
  of ideal sources), of the extraction's netlist step and of the model's fits and records.
  Known misses are listed in `tests/measures/misses.txt`.
- `doc/`: `datasheet.md`, `design_review.rst` (the review table), `design-notes.md` (design
  failures met and fixed), `plot_datasheet.py` and `plot_layout.py` with the pictures they
  make.
- `.ci/run`: CI, which calls `make test`.
