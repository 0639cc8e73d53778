SBCS recovery after supply dips to 1.0 V and 0.5 V, finger variant
.include $ROOT/build/netlist/sbcs_finger.nodeset
.include dip.inc
.end
