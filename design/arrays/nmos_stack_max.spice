* nmos_stack_max, written by design/arrays/schematic.tcl from design/arrays/arrays.tcl
.subckt nmos_stack_max D G S VSS
XU1 U_1 G S VSS sg13_hv_nmos w=10u l=10u ng=1
XU2 U_2 G U_1 VSS sg13_hv_nmos w=10u l=10u ng=1
XU3 U_3 G U_2 VSS sg13_hv_nmos w=10u l=10u ng=1
XU4 D G U_3 VSS sg13_hv_nmos w=10u l=10u ng=1
XDUMMY1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XDUMMY2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XDUMMY3 VSS VSS VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XDUMMY4 VSS VSS VSS VSS sg13_hv_nmos w=10u l=10u ng=1
.ends nmos_stack_max
