Probe of a unit that the schematic lacks
VSUPPLY VDD 0 3.3
xsbcs VDD 0 IREF sbcs
.control
op
let unit_na = abs(@n.xsbcs.xc.nsg13_hv_pmos[ids]) * 1e9
print unit_na
.endc
.end
