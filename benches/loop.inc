* A gmin of 1e-15 and a vntol of 0.1 mV let Newton reach the on-state past
* the fA nodes of the starter's divider.
* A trtol of 1 keeps the time step from collapsing on an inner node of M1
* when KICK turns on.
.option reltol=1e-4 abstol=1e-15 gmin=1e-15 vntol=1e-4 chgtol=1e-16 method=gear trtol=1

* SUPPLY, LOAD AND HOLD
* VHOLD holds PG, the net of the pMOS mirrors' diode, at VHOLD below the
* supply. ngspice joins a top-level node named xsbcs.PG to that net of the
* instance, so the block itself is not changed.
* The nodeset holds the on-state at 3.3 V, so the operating point is taken
* at 3.3 V with PG 0.6 V below VDD, near that state, where Newton needs no
* gmin stepping. The supply then moves to the run's value in the first
* 10 s, and PG to 1.6 V below VDD in the first 5 s.
VSUPPLY VDD 0 dc 3.3 pwl(0 3.3 10 {vdd})
xsbcs VDD 0 IREF sbcs
VLOAD IREF LOAD 0
XLOAD LOAD LOAD 0 0 sg13_hv_nmos w=10u l=10u ng=1

* RAMP
* A DC sweep of VHOLD stopped at ss_cold where KICK turns on, within 0.2 mV
* of PG, and no stepping recovered it. So PG rises from VDD - 1.6 V to VDD
* as a ramp of 1600 s from 20 s on, slow enough that the core follows it as
* it would a DC sweep, and the time step resolves KICK's turn.
VHOLD VDD xsbcs.PG dc 0.6 pwl(0 0.6 5 1.6 20 1.6 1620 0)

.control
set num_threads=1

* ngspice falls back on a 10 us transient when every stepping fails and
* takes its last point as the operating point, which for this block is
* far from settled. The fallback is off, so such an operating point fails.
optran 1 1 0 0 1u 0

* SWEEP
* The points lie every 2 mV of PG, a second of ramp being 1 mV, and are
* kept from the start of the ramp at 20 s.
tran 2 1620 20 2
linearize
let loop_pg = v(xsbcs.pg)
let loop_drawn = i(vhold)
let loop_supply = v(vdd)
wrdata loop_points.txt loop_pg loop_drawn loop_supply
.endc
