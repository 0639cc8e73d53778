* A gmin of 1e-15 and a vntol of 0.1 mV let Newton reach the on-state past
* the fA nodes of the starter's divider. At the default chgtol of 1e-14 C
* the time step collapsed on an inner node of M1 when the starter fires.
* The abstol of 3e-15 A lets a ramp that leaves the block in its zero state
* take ordinary steps, where at 1e-15 A such a ramp ran for over 7 minutes
* at ss_cold.
.option reltol=1e-4 abstol=3e-15 gmin=1e-15 vntol=1e-4 chgtol=1e-16 method=gear

* SUPPLY, METER AND LOAD
* The operating point takes the DC value, the transient the ramp.
VSUPPLY BASE 0 dc {vdd} pwl(0 0 100u {vdd})
VSHIFT VDD BASE 0
VMETER VDD VDD_BLOCK 0
xsbcs VDD_BLOCK 0 IREF sbcs
VLOAD IREF LOAD 0
XLOAD LOAD LOAD 0 0 sg13_hv_nmos w=10u l=10u ng=1
.ic v(iref)=0 v(load)=0

.control
set num_threads=1

* ngspice falls back on a 10 us transient when every stepping fails and
* takes its last point as the operating point, which for this block is
* far from settled. The fallback is off, so such an operating point fails.
optran 1 1 0 0 1u 0
.endc

.include operating.inc

.control

* OPERATING POINT
let iref_na = i(vload)[operating_last] * 1e9
set iref_op = $&iref_na

* RAMP
* With uic, ngspice starts a node without .ic from its .nodeset, and the
* nodeset file sets the on-state there. The starts file included by the
* wrapper gives every node of the block an .ic of 0 V, so the ramp starts
* from nothing, as a supply switched on does.
* Steps of up to 50 us in the settled tail took 20 to 30 % off the time
* points and moved no t90 of either extracted layout by more than 0.3 %.
tran 10u 3m 0 50u uic
let iref_na = $iref_op
let recovery_from = 0
let recovery_to = 3m
let recovery_level = 0.9 * iref_na * 1e-9
meas tran iref_end avg i(vload) from=2.9m to=3m

* SAMPLES
meas tran iref_0p15ms find i(vload) at=0.15m
meas tran iref_0p30ms find i(vload) at=0.30m
meas tran iref_0p45ms find i(vload) at=0.45m
meas tran iref_0p60ms find i(vload) at=0.60m
meas tran iref_0p75ms find i(vload) at=0.75m
meas tran iref_0p90ms find i(vload) at=0.90m
meas tran iref_1p05ms find i(vload) at=1.05m
meas tran iref_1p20ms find i(vload) at=1.20m
meas tran iref_1p35ms find i(vload) at=1.35m
meas tran iref_1p50ms find i(vload) at=1.50m
meas tran iref_1p65ms find i(vload) at=1.65m
meas tran iref_1p80ms find i(vload) at=1.80m
meas tran iref_1p95ms find i(vload) at=1.95m
meas tran iref_2p10ms find i(vload) at=2.10m
meas tran iref_2p25ms find i(vload) at=2.25m
meas tran iref_2p40ms find i(vload) at=2.40m
meas tran iref_2p55ms find i(vload) at=2.55m
meas tran iref_2p70ms find i(vload) at=2.70m
meas tran iref_2p85ms find i(vload) at=2.85m
meas tran iref_3p00ms find i(vload) at=3.00m
.endc

.include recovery.inc

.control

* FIGURES
let t90_ms = recovery_ms
let iref_end_na = iref_end * 1e9
let iref_0p15ms_na = iref_0p15ms * 1e9
let iref_0p30ms_na = iref_0p30ms * 1e9
let iref_0p45ms_na = iref_0p45ms * 1e9
let iref_0p60ms_na = iref_0p60ms * 1e9
let iref_0p75ms_na = iref_0p75ms * 1e9
let iref_0p90ms_na = iref_0p90ms * 1e9
let iref_1p05ms_na = iref_1p05ms * 1e9
let iref_1p20ms_na = iref_1p20ms * 1e9
let iref_1p35ms_na = iref_1p35ms * 1e9
let iref_1p50ms_na = iref_1p50ms * 1e9
let iref_1p65ms_na = iref_1p65ms * 1e9
let iref_1p80ms_na = iref_1p80ms * 1e9
let iref_1p95ms_na = iref_1p95ms * 1e9
let iref_2p10ms_na = iref_2p10ms * 1e9
let iref_2p25ms_na = iref_2p25ms * 1e9
let iref_2p40ms_na = iref_2p40ms * 1e9
let iref_2p55ms_na = iref_2p55ms * 1e9
let iref_2p70ms_na = iref_2p70ms * 1e9
let iref_2p85ms_na = iref_2p85ms * 1e9
let iref_3p00ms_na = iref_3p00ms * 1e9
print iref_na t90_ms iref_end_na
print iref_0p15ms_na iref_0p30ms_na iref_0p45ms_na iref_0p60ms_na iref_0p75ms_na iref_0p90ms_na iref_1p05ms_na iref_1p20ms_na iref_1p35ms_na iref_1p50ms_na iref_1p65ms_na iref_1p80ms_na iref_1p95ms_na iref_2p10ms_na iref_2p25ms_na iref_2p40ms_na iref_2p55ms_na iref_2p70ms_na iref_2p85ms_na iref_3p00ms_na
.endc
