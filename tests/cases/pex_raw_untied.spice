* a PMOS row in its own n-well: no tap reaches the substrate, which Magic names sub
.subckt norquad_driver_pmos VOR IN N1 OUT
X0 VOR N1 OUT VOR sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.4u M=100
X1 N1 IN VOR VOR sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.4u M=30
C0 OUT VOR 0.38616p
C1 sub OUT 4.75479f
C2 N1 sub 9.00332f
C3 a_7# N1 1.1f
.ends
