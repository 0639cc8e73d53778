* PROBES
* The probes name the schematic's units. On an extracted netlist, which
* numbers its devices afresh, benches/probe.tcl renames them before the run.
.control
save all @n.xsbcs.xms1_1_1.nsg13_hv_pmos[ids] @n.xsbcs.xms10_1_1.nsg13_hv_pmos[ids] @n.xsbcs.xms7.nsg13_hv_pmos[ids] @n.xsbcs.xms9.nsg13_hv_nmos[ids]
.endc

.include op.inc

.control

* STARTER CURRENT
* The starter takes supply current through the top of its divider MS1 and
* its copy MS10, and from PG through MS7 and MS9, which M7 feeds.
let starter_na = abs(@n.xsbcs.xms1_1_1.nsg13_hv_pmos[ids][operating_last]) + abs(@n.xsbcs.xms10_1_1.nsg13_hv_pmos[ids][operating_last])
let starter_na = starter_na + abs(@n.xsbcs.xms7.nsg13_hv_pmos[ids][operating_last]) + abs(@n.xsbcs.xms9.nsg13_hv_nmos[ids][operating_last])
let starter_na = starter_na * 1e9
print starter_na
.endc

.include share.inc
