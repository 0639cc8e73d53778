* pmos_pair_min, written by design/arrays/schematic.tcl from design/arrays/arrays.tcl
.subckt pmos_pair_min DA DB G VDD
XA1 A_1 G VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XA2 DA G A_1 VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XB1 B_1 G VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XB2 DB G B_1 VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XDUMMY1 VDD VDD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XDUMMY2 VDD VDD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends pmos_pair_min
