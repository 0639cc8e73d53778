* A gmin of 1e-15 and a vntol of 0.1 mV let Newton reach the on-state past
* the fA nodes of the starter's divider.
.option reltol=1e-4 abstol=1e-15 gmin=1e-15 vntol=1e-4

* SUPPLY, METER AND LOAD
* One DC sweep of PATH walks the supply from 3.3 V down to 2.7 V, up to
* 3.6 V and down to 2.7 V again in steps of 50 mV. Every point starts from
* the one before, so a second branch of solutions shows as a difference
* between the two directions, and Newton starts only once, at 3.3 V.
VPATH PATH 0 0
BSUPPLY VDD 0 V = pwl(v(PATH), 0, 3.3, 0.6, 2.7, 1.5, 3.6, 2.4, 2.7)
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

* SWEEP
* Points 12 to 30 go up from 2.7 V to 3.6 V, points 30 to 48 come down.
dc vpath 0 2.4 0.05
let path_current = i(vload) * 1e9
let points = 19
let up = vector(points)
let down = vector(points)
let index = 0
while index < points
  let up[index] = path_current[12 + index]
  let down[index] = path_current[48 - index]
  let index = index + 1
end

* FIGURES
* Both vectors run from 2.7 V up, so 2.7, 3.0, 3.3 and 3.6 V are at
* points 0, 6, 12 and 18.
let iref_2v7_na = up[0]
let iref_3v0_na = up[6]
let iref_3v3_na = up[12]
let iref_3v6_na = up[18]
let line_pct_per_v = 100 * (vecmax(up) - vecmin(up)) / (iref_3v3_na * 0.9)
let sweep_difference_pct = 100 * vecmax(abs(up - down)) / vecmin(up)
print iref_2v7_na iref_3v0_na iref_3v3_na iref_3v6_na line_pct_per_v sweep_difference_pct
.endc
