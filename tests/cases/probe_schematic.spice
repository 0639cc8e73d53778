* two pMOS units whose probe the deck names
.subckt sbcs VDD VSS IREF
XA IREF G VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XB G G VDD VDD sg13_hv_pmos w=1u l=2u ng=1
RB G VSS 100meg
.ends sbcs
