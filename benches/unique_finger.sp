SBCS forced starts at a steady supply, finger variant
.include $ROOT/build/netlist/sbcs_finger.starts
.include unique.inc
.end
