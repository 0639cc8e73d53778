* pmos_pair_max, written by design/arrays/schematic.tcl from design/arrays/arrays.tcl
.subckt pmos_pair_max DA DB G VDD
XA1 A_1 G VDD VDD sg13_hv_pmos w=10u l=10u ng=1
XA2 DA G A_1 VDD sg13_hv_pmos w=10u l=10u ng=1
XB1 B_1 G VDD VDD sg13_hv_pmos w=10u l=10u ng=1
XB2 DB G B_1 VDD sg13_hv_pmos w=10u l=10u ng=1
XDUMMY1 VDD VDD VDD VDD sg13_hv_pmos w=10u l=10u ng=1
XDUMMY2 VDD VDD VDD VDD sg13_hv_pmos w=10u l=10u ng=1
.ends pmos_pair_max
