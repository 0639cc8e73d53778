SBCS operating point and supply power, stack variant
.include $ROOT/build/netlist/sbcs_stack.nodeset
.include op.inc
.end
