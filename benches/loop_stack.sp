SBCS loop broken at PG, stack variant
.include $ROOT/build/netlist/sbcs_stack.nodeset
.include loop.inc
.end
