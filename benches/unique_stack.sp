SBCS forced starts at a steady supply, stack variant
.include $ROOT/build/netlist/sbcs_stack.starts
.include $ROOT/build/netlist/sbcs_stack.nodeset
.include unique.inc
.end
