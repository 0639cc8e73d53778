SBCS operating point, supply power and the share of the start-up circuit
* A gmin of 1e-15 and a vntol of 0.1 mV let Newton reach the on-state past
* the fA nodes of the starter's divider.
.option reltol=1e-4 abstol=1e-15 gmin=1e-15 vntol=1e-4

* SUPPLY, METER AND LOAD
* The load is the nMOS diode of the charge pump's input, so Iref is measured
* as the consumer sees it.
VSUPPLY BASE 0 {vdd}
VSHIFT VDD BASE 0
VMETER VDD VDD_BLOCK 0
xsbcs VDD_BLOCK 0 IREF sbcs
VLOAD IREF LOAD 0
XLOAD LOAD LOAD 0 0 sg13_hv_nmos w=10u l=10u ng=1

.control
set num_threads=1

* ngspice falls back on a 10 us transient when every stepping fails and
* takes its last point as the operating point, which for this block is
* far from settled. The fallback is off, so such an operating point fails.
optran 1 1 0 0 1u 0
save all @n.xsbcs.xms1_1_1.nsg13_hv_pmos[ids] @n.xsbcs.xms10_1_1.nsg13_hv_pmos[ids] @n.xsbcs.xms7.nsg13_hv_pmos[ids] @n.xsbcs.xms9.nsg13_hv_nmos[ids]
.endc

.include operating.inc

.control

* FIGURES
let iref_na = i(vload)[operating_last] * 1e9
let supply_na = i(vmeter)[operating_last] * 1e9
let power_nw = v(vdd)[operating_last] * supply_na

* STARTER SHARE
* The starter takes supply current through the top of its divider MS1 and
* its copy MS10, and from PG through MS7 and MS9, which M7 feeds.
let starter_na = abs(@n.xsbcs.xms1_1_1.nsg13_hv_pmos[ids][operating_last]) + abs(@n.xsbcs.xms10_1_1.nsg13_hv_pmos[ids][operating_last])
let starter_na = starter_na + abs(@n.xsbcs.xms7.nsg13_hv_pmos[ids][operating_last]) + abs(@n.xsbcs.xms9.nsg13_hv_nmos[ids][operating_last])
let starter_na = starter_na * 1e9

print iref_na supply_na power_nw starter_na
.endc

.include share.inc
.end
