* Solver knee for the top netlist's isolbox, shared by every deck that includes it.
*
* The kit's isolbox carries three capacitance-only junction diodes (is = 1e-25) that stall the
* solver where the substrate or the p-well passes above the n-well (by a quarter volt at 27 C,
* less when hot). A knee of 0.1 for their depletion charge's linear extension (fc: no DC
* current changes) lets it through. This block runs before the deck's own; each deck applies
* the knee to its own macro instances after every load or reset:
*   foreach dut xdut
*     foreach knee $isolbox_knees
*       altermod {$dut}.{$knee} fc=$isolbox_fc
*     end
*   end
.control
set isolbox_knees = ( xiso.xdnwpsub:doutcapcorner_mod xiso.xdnwpsub:doutcaparea_mod xiso.xdpwdnw:dincaparea_mod )
set isolbox_fc = 0.1
.endc
