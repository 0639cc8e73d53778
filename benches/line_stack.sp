SBCS line sensitivity, with the supply swept up and then down, stack variant
.include $ROOT/build/netlist/sbcs_stack.nodeset
.include line.inc
.end
