* A gmin of 1e-15 and a vntol of 0.1 mV let Newton reach the on-state past
* the fA nodes of the starter's divider. At the default chgtol of 1e-14 C
* the time step collapsed on an inner node of M1 when the starter fires.
.option reltol=1e-4 abstol=1e-15 gmin=1e-15 vntol=1e-4 chgtol=1e-16 method=gear
.param dip_level=1.0

* SUPPLY, METER AND LOAD
* The supply falls in 10 us to the dip level at 0.1 ms, stays there for
* 100 us and is back at 0.22 ms.
VSUPPLY VDD 0 dc {vdd} pwl(0 {vdd} 100u {vdd} 110u {dip_level} 210u {dip_level} 220u {vdd})
VMETER VDD VDD_BLOCK 0
xsbcs VDD_BLOCK 0 IREF sbcs
VLOAD IREF LOAD 0
XLOAD LOAD LOAD 0 0 sg13_hv_nmos w=10u l=10u ng=1

* PACING
* A breakpoint every microsecond holds the step to 1 us while the supply
* falls and rises. With a longer step on the extracted layout at ss, the
* step collapsed on G34 as the supply fell. Holding it over the whole run
* took over twice the CPU time and moved the worst recovery by under 1 %.
* Elsewhere the step may grow to 50 us, which took a third off the time
* points against 10 us.
VPACE PACE 0 pwl(0 0 100u 0 101u 0 102u 0 103u 0 104u 0 105u 0 106u 0 107u 0 108u 0 109u 0 110u 0
+ 210u 0 211u 0 212u 0 213u 0 214u 0 215u 0 216u 0 217u 0 218u 0 219u 0 220u 0)

.control
set num_threads=1

* ngspice falls back on a 10 us transient when every stepping fails and
* takes its last point as the operating point, which for this block is
* far from settled. The fallback is off, so such an operating point fails.
* A reset restores it, so the line follows every reset.
optran 1 1 0 0 1u 0

* OPERATING POINT
op
let iref_na = i(vload) * 1e9
set iref_op = $&iref_na
print iref_na

* DIP TO 1.0 V
* Each analysis opens a plot of its own, so the operating point is carried
* as a variable, and each dip prints its figures in its own plot.
tran 10u 2.22m 0 50u
let iref_na = $iref_op
let recovery_from = 220u
let recovery_to = 2.22m
let recovery_level = 0.9 * iref_na * 1e-9
meas tran dip_lowest min i(vload) from=100u to=220u
.endc

.include recovery.inc

.control
let dip_t90_ms = recovery_ms
let dip_1v0_lowest_na = dip_lowest * 1e9
print dip_t90_ms dip_1v0_lowest_na

* DIP TO 0.5 V
alterparam dip_level=0.5
reset
optran 1 1 0 0 1u 0
tran 10u 2.22m 0 50u
let iref_na = $iref_op
let recovery_from = 220u
let recovery_to = 2.22m
let recovery_level = 0.9 * iref_na * 1e-9
meas tran dip_lowest min i(vload) from=100u to=220u
.endc

.include recovery.inc

.control
let dip_t90_ms = recovery_ms
let dip_0v5_lowest_na = dip_lowest * 1e9
print dip_t90_ms dip_0v5_lowest_na
.endc
