* no device of XA's size
.subckt sbcs VDD VSS IREF
X0 g g VDD VDD sg13_hv_pmos w=1u l=2u
X1 IREF g VDD VDD sg13_hv_pmos w=1.5u l=1u
R2 g VSS 100meg
.ends sbcs
