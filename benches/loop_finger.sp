SBCS loop broken at PG, finger variant
.include $ROOT/build/netlist/sbcs_finger.nodeset
.include loop.inc
.end
