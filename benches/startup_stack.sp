SBCS start-up from a 100 us ramp of VDD with every node at 0 V, stack variant
.include $ROOT/build/netlist/sbcs_stack.starts
.include $ROOT/build/netlist/sbcs_stack.nodeset
.include startup.inc
.end
