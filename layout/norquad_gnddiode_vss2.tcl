# norquad_gnddiode_vss2 layout: VSS1 to VSS2, for the isolated p-well
set cell norquad_gnddiode_vss2
set drain VSS1
set source VSS2
source layout/gnddiode.tcl
