SBCS temperature coefficient from -20 to 85 C at the corner's process, finger variant
.include $ROOT/build/netlist/sbcs_finger.nodeset
.include temp.inc
.end
