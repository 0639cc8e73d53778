SBCS recovery after supply dips to 1.0 V and 0.5 V, stack variant
.include $ROOT/build/netlist/sbcs_stack.nodeset
.include dip.inc
.end
