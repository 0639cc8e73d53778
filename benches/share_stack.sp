SBCS share of the start-up circuit in the supply current, stack variant
.include $ROOT/build/netlist/sbcs_stack.nodeset
.include starter.inc
.end
