* the same units renumbered, with IREF and G split into pieces
.subckt sbcs VDD VSS IREF
X0 g g VDD VDD sg13_hv_pmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=2u
X1 VDD g__2 IREF__1 VDD sg13_hv_pmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=1u
R0 IREF IREF__1 1
R1 g g__2 1
R2 g VSS 100meg
.ends sbcs
