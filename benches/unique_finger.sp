SBCS forced starts at a steady supply, finger variant
.include $ROOT/build/netlist/sbcs_finger.starts
.include $ROOT/build/netlist/sbcs_finger.nodeset
.include unique.inc
.end
