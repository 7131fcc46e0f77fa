# norquad_gnddiode_vss1 layout: VSS2 to VSS1, in the common substrate
set cell norquad_gnddiode_vss1
set drain VSS2
set source VSS1
source layout/gnddiode.tcl
