SBCS start-up from a 100 us ramp of VDD with every node at 0 V, finger variant
.include $ROOT/build/netlist/sbcs_finger.starts
.include $ROOT/build/netlist/sbcs_finger.nodeset
.include startup.inc
.end
