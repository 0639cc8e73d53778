* A gmin of 1e-15 and a vntol of 0.1 mV let Newton reach the on-state past
* the fA nodes of the starter's divider. At the default chgtol of 1e-14 C
* the time step collapsed on an inner node of M1 when the starter fires.
* At 1e-15 C the schematic's start with PG high still aborted at ss_cold
* and 3.6 V, so this bench keeps 1e-16 C. A trtol of 20 takes a quarter off
* the bench's time, which CI needs, and moved no settled current of either
* extracted layout by more than 5 ppm at any of the 27 points. On the stack
* schematic two starts then abort at ff_cold and ff, so a schematic run of
* this bench needs the default trtol. The abstol of 3e-15 A lets a start
* that stays in the zero state take ordinary steps. At 1e-15 A each of its
* time points took about 24 Newton iterations, and one start at ss_cold ran
* for over 5 minutes. At 1e-14 A the stack layout's start with PG high
* aborted at ss_cold and 2.7 V.
.option reltol=1e-4 abstol=3e-15 gmin=1e-15 vntol=1e-4 chgtol=1e-16 method=gear trtol=20

* SUPPLY, METER AND LOAD
VSUPPLY BASE 0 {vdd}
VSHIFT VDD BASE 0
VMETER VDD VDD_BLOCK 0
xsbcs VDD_BLOCK 0 IREF sbcs
VLOAD IREF LOAD 0
XLOAD LOAD LOAD 0 0 sg13_hv_nmos w=10u l=10u ng=1

* PACING
* The breakpoints of this idle source keep the first time steps short.
* Without them ngspice gave up on the first time point of the starts with
* KICK or every node at a rail.
VPACE PACE 0 pwl(0 0 0.3u 0 1u 0 3u 0 10u 0 30u 0)
.ic v(iref)=0 v(load)=0

* FORCED STARTS
* Each start is a 2 ms transient at a steady supply from the .ic values that
* the included starts file gives every node of the block. uic would step the
* supply at t = 0, which hides a state that a steady supply keeps, so the
* transients solve their first point with the .ic nodes held. The print step
* of 40 us lets the step grow once the block only settles.
.control
set num_threads=1

* ngspice falls back on a 10 us transient when every stepping fails and
* takes its last point as the operating point, which for this block is
* far from settled. The fallback is off, so such an operating point fails.
* A reset restores it, so the line follows every reset.
optran 1 1 0 0 1u 0
.endc

.include operating.inc

.control

* OPERATING POINT
let iref_op_na = i(vload)[operating_last] * 1e9
set iref_op = $&iref_op_na
let supply_high = v(vdd)[operating_last]
let supply_low = supply_high - 1
set supply_high = $&supply_high
set supply_low = $&supply_low

* The nodes of the starter's divider keep their operating point in the
* next two starts. Each is a diode with a single DC value, which it
* reaches only as fast as the divider's fA current at ss_cold allows, so a
* start from a rail would measure that settling rather than a second state.
foreach node $sbcs_bias_nodes
  let value = v(xsbcs.$node)[operating_last]
  alterparam start_$node = $&value
end

* PG NEAR VDD, KICK AT VSS
alterparam start_pg = $supply_high
alterparam start_pmos = $supply_high
alterparam start_kick = 0
reset
optran 1 1 0 0 1u 0
tran 40u 2m
meas tran settled avg i(vload) from=1.9m to=2m
let settled_na = settled * 1e9
set iref_pg_high = $&settled_na

* PG 1 V BELOW VDD, KICK AT VSS
alterparam start_pg = $supply_low
reset
optran 1 1 0 0 1u 0
tran 40u 2m
meas tran settled avg i(vload) from=1.9m to=2m
let settled_na = settled * 1e9
set iref_pg_low = $&settled_na

* KICK AT VDD, DIVIDER AT VSS, PG NEAR VDD
foreach node $sbcs_bias_nodes
  alterparam start_$node = 0
end
alterparam start_pg = $supply_high
alterparam start_kick = $supply_high
reset
optran 1 1 0 0 1u 0
tran 40u 2m
meas tran settled avg i(vload) from=1.9m to=2m
let settled_na = settled * 1e9
set iref_kick_high = $&settled_na

* EVERY NODE AT 0 V
alterparam start_pg = 0
alterparam start_pmos = 0
alterparam start_kick = 0
reset
optran 1 1 0 0 1u 0
tran 40u 2m
meas tran settled avg i(vload) from=1.9m to=2m
let settled_na = settled * 1e9
set iref_zero = $&settled_na

* FIGURES
let iref_op_na = $iref_op
let iref_pg_high_na = $iref_pg_high
let iref_pg_low_na = $iref_pg_low
let iref_kick_high_na = $iref_kick_high
let iref_zero_na = $iref_zero
print iref_op_na iref_pg_high_na iref_pg_low_na iref_kick_high_na iref_zero_na
let unique_settled = vector(5)
let unique_settled[0] = iref_op_na
let unique_settled[1] = iref_pg_high_na
let unique_settled[2] = iref_pg_low_na
let unique_settled[3] = iref_kick_high_na
let unique_settled[4] = iref_zero_na
.endc

.include spread.inc
