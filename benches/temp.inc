* A gmin of 1e-15 and a vntol of 0.1 mV let Newton reach the on-state past
* the fA nodes of the starter's divider.
.option reltol=1e-4 abstol=1e-15 gmin=1e-15 vntol=1e-4

* SUPPLY, METER AND LOAD
VSUPPLY VDD 0 {vdd}
VMETER VDD VDD_BLOCK 0
xsbcs VDD_BLOCK 0 IREF sbcs
VLOAD IREF LOAD 0
XLOAD LOAD LOAD 0 0 sg13_hv_nmos w=10u l=10u ng=1

.control
set num_threads=1

* TEMPERATURES
* ngspice falls back on a 10 us transient when every stepping fails and
* takes its last point as the operating point, which for this block is
* far from settled. The fallback is off, so such an operating point fails.
* Each temperature brings in its own guesses from the nodeset file by
* alterparam and a reset, and the reset restores the fallback and the
* run's temperature, so both are set again after it.
let currents = vector(5)
let index = 0
foreach celsius -20 5 27 55 85
  alterparam sbcs_celsius=$celsius
  reset
  optran 1 1 0 0 1u 0
  option temp=$celsius
  op
  let currents[index] = i(vload) * 1e9
  let index = index + 1
end

* FIGURES
let iref_m20c_na = currents[0]
let iref_5c_na = currents[1]
let iref_27c_na = currents[2]
let iref_55c_na = currents[3]
let iref_85c_na = currents[4]
let tc_pct_per_c = 100 * (vecmax(currents) - vecmin(currents)) / (mean(currents) * 105)
print iref_m20c_na iref_5c_na iref_27c_na iref_55c_na iref_85c_na tc_pct_per_c
.endc
