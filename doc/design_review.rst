Norquad design review
=====================

Every finding of the plan's design review (DR-1 to DR-9), of the second review of the plan
(cases 1 and 2) and of the review of the first landing (RV-1 to RV-6), with its severity, the
fix or the reason for none, and the test or run that covers it with its result here. High
blocks a row or a release, medium is a real weakness outside the rows, and low is
housekeeping.

Figures come from the whole clamp with the detector, driver and BigFET extracted from their
layouts (capacitance only, ``layout/extract.tcl``) and the steering pair and ground diodes
as schematics, unless a row says otherwise. "Four corners" means tt, ss_cold, ss_hot and
ff_hot from ``signoff run signoff/norquad.toml``; "the crossings" means ``make crossings``
(``runs/crossings.txt``).

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 28 38

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and result
   * - DR-1
     - 10 us ramp with the other domain at 0 V: inverter 2 pulls the gates up before
       inverter 1 has flipped, and the BigFETs draw 3-100 mA
     - high
     - inverter 1 unskewed with a weak rppd pull-up on its output; a 30 kohm rppd gate
       pull-down on each driver output
     - row ramp_gates_off (8 seeded samples): 0.028 V at tt (limit 0.2 V). Crossings:
       at most 0.035 V (ss_cold_3v6), 0.023 V at ff with wcs passives. A 10 us ramp lifts
       TRIG only 0.2-0.34 V, so these runs do not reach the race itself.
   * - DR-2
     - 200 ps edge outruns the gate drive, the peak runs towards breakdown
     - high
     - BigFET 3,000 um with an 11 pF D-S MIM, inverter 2 PMOS 2,000 um, cross-coupled
       steering (8,000 um each since the first landing)
     - row cdm_peak: 4.70 V at tt, worst 5.21 V at ss_hot (limit 6.0 V); crossings at most
       5.35 V (ss with bcs passives, 105 C). Block row drv_edge (driver configuration):
       319-331 ps to 2 V at the four corners (limit 500 ps).
   * - DR-3
     - gate charge credited to the steering PMOS's p+/n-well junction
     - medium
     - cross-coupled pair carries the charge in its channel; the 0.5 V budget on
       VDDx - VOR is not met on the 200 ps edge and stays listed (``vor_drop_budget``)
     - vor_drop_v: 0.27-0.41 V in tlp_cross, 1.02-1.10 V in vftlp_cross at the four
       corners. The drop is set in the first 150 ps, while VDD1 is below 2.5 V; near the
       peak the cross pair's channel carries the current (design notes).
   * - DR-4
     - BigFET too wide for the gates-fired margin on the cross zap
     - high
     - BigFET and ground diodes at 3,000 um each
     - row fires_all_four: 1.52 V at tt; row fires_cross: worst 1.49 V at ff_hot (limit
       1.0 V)
   * - DR-5
     - model fitted at a bias the clamp never sees
     - high
     - fit on the self-biased path
     - row model_agreement: not built yet (the Verilog-A model), open in signoff/pending
   * - DR-6
     - model's VOR has no memory and a fixed trip
     - medium
     - VOR as a one-way state, trip at k VOR
     - not built yet, with the model; the transistor side of the preset-VOR zap is recorded
       (rec_preset)
   * - DR-7
     - a pre-charged VOR delays the trigger
     - medium
     - none in this revision: outside the rows (every stress starts unpowered), to be stated
       in the datasheet; a trigger per supply would remove it
     - ``make recorded`` (runs/recorded.txt), tt and ff_hot: a zap 10 us after a 1 us
       power-down clamps normally (2.17 V at tt). VOR preset to 3.6 V, or the neighbour
       powered at 3.0 or 3.6 V: VDD1 passes BVDSS 2.3-2.8 ns into the edge with the gates
       off. Listed (``dr7_preset_neighbour``).
   * - DR-8
     - latch-up through the steering well and the shared substrate
     - medium
     - VSS2 devices in the kit's isolbox, ring and nBuLay on VDD2; each drawn cell has one
       substrate tie net
     - read: isolbox in ``cells/norquad.spice``; one tie net per cell in the drawn
       layouts (LVS passes). Latch-up is not simulated, since no model here carries the
       parasitic PNPN. The floorplan waits for the datasheet.
   * - DR-9
     - settle figure read against the wrong standby current
     - low
     - the ramp bench reads the same one-domain bias late in the same transient
     - row ramp_settle: 1.3e-7 uA at tt over 8 samples (limit 1 uA)
   * - case 1
     - receiver fixture holds its driver low through the edge
     - high
     - the fixture's driver input sits on VSS1, and tlp_cross fails unless the driver's
       output follows VDD1 (tx_lag_v)
     - tlp_cross at tt: tx_lag_v 0.005 V; row receiver_vgs: worst 2.49 V at ss_hot (limit
       5.0 V)
   * - case 2
     - no run crossed slow transistors with small MIM capacitors
     - medium
     - corners ss_bcs_cold and ss_bcs_hot in ``make crossings``
     - vftlp_cross 4.78 V (cold) and 5.35 V (105 C), within 6.0 V and the 5.5 V target;
       tlp_cross 2.17 and 2.49 V
   * - RV-1
     - locked stress rows refused for want of a reason; the project judged copies
     - high
     - the lock's rows now carry the reason: the copies and their pending rows are removed,
       and the driver fault aims at fires_cross
     - ``signoff run signoff/norquad.toml``: every locked row runs; all but
       model_agreement are met at the four corners. The driver fault (patched into the
       schematic and the layout alike) fails fires_cross.
   * - RV-2
     - the trigger loop rings or holds the rail near BVDSS when it lets go under current
     - medium
     - one attempt, a longer detector time constant (R1 = R2 at 2x and 3x), did not hold:
       at 3x the rail stays at the clamp voltage but G2 re-fires in the tail and the ramp
       peak at the ff/wcs crossing reaches 4.82 mA (design notes). Not kept.
     - let-go bench at the four corners as project rows: letgo_refires met (0 re-fires);
       letgo_rail missed, the rail rising 1.58 V (ss_cold) to 3.07 V (ff_hot, 5.29 V peak)
       above the 1 A clamp voltage; listed in signoff/pending. On-time 701 ns (ff_hot) to
       906 ns (ss_cold).
   * - RV-3
     - fast-edge margin spent by drawn wiring, the MIM and rail inductance
     - high
     - steering cross pair 4,000 to 8,000 um; target 5.5 V at every corner and crossing
       on the extracted cells
     - vftlp_cross: worst 5.21 V at ss_hot, 5.35 V at the ss/bcs crossing (met). Pad
       stems at 27 pH each (TopMetal2, 60 x 20 um): 4.89 V at the pads at tt and 5.04 V
       at ff_hot against 4.70 and 4.83 V without (``rec_stem_l`` in ``make recorded``).
   * - RV-4
     - review table kept as docs/review.md with no severity
     - low
     - this table, with one ``doc/`` folder for the documents
     - read
   * - RV-5
     - isolation between the domains not stated (11 pF of D-S MIM across each cross
       BigFET)
     - medium
     - to be measured and stated in the datasheet
     - AC bench with both domains powered, 1-100 MHz: not built yet (with the datasheet)
   * - RV-6
     - stray empty file at the project's root
     - low
     - removed
     - read: ``git ls-files``
