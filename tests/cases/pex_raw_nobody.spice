* a floating net and nothing to say which net is the substrate
.subckt celly A B
X0 A B cap_cmim l=10u w=10u
C0 a_9# A 1f
.ends
