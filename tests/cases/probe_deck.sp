Current of one probed unit
VSUPPLY VDD 0 3.3
xsbcs VDD 0 IREF sbcs
VLOAD IREF 0 0
.control
op
let unit_na = abs(@n.xsbcs.xa.nsg13_hv_pmos[ids]) * 1e9
let load_na = abs(i(vload)) * 1e9
print unit_na load_na
.endc
.end
