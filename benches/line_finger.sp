SBCS line sensitivity, with the supply swept up and then down, finger variant
.include $ROOT/build/netlist/sbcs_finger.nodeset
.include line.inc
.end
