SBCS temperature coefficient from -20 to 85 C at the corner's process, stack variant
.include $ROOT/build/netlist/sbcs_stack.nodeset
.include temp.inc
.end
