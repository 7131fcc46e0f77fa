* two bodies: the first NMOS or resistor in the file gives the substrate net
.subckt cellx A B VSUB
X0 A B VSUB rppd l=10u w=1u
X1 A B B VOTHER sg13_hv_pmos w=2u l=0.4u
X2 A B VSUB2 VSUB2 sg13_hv_nmos w=2u l=0.45u
C0 a_9# A 1f
.ends
