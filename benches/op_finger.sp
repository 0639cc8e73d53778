SBCS operating point and supply power, finger variant
.include $ROOT/build/netlist/sbcs_finger.nodeset
.include op.inc
.end
