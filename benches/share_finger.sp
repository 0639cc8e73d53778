SBCS share of the start-up circuit in the supply current, finger variant
.include $ROOT/build/netlist/sbcs_finger.nodeset
.include starter.inc
.end
