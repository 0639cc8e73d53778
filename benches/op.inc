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
.endc

.include operating.inc

.control

* FIGURES
let iref_na = i(vload)[operating_last] * 1e9
let supply_na = i(vmeter)[operating_last] * 1e9
let power_nw = v(vdd)[operating_last] * supply_na

print iref_na supply_na power_nw
.endc
