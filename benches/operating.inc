* OPERATING POINT BY WAY OF 3.3 V
* The nodeset file holds its guesses for 3.3 V, so the operating point at
* the run's supply is the last point of a DC sweep of VSHIFT that walks the
* supply there from 3.3 V in twelve steps. Reads VSUPPLY's DC value and leaves
* operating_last, the index of that point. At 3.3 V itself the sweep takes
* two points, from 3.35 V, because a sweep of one point leaves scalars.
.control
let operating_supply = @vsupply[dc]
let operating_start = 3.3 - operating_supply
if abs(operating_start) < 1e-6
  dc vshift 0.05 0 -0.05
else
  let operating_step = -operating_start / 12
  dc vshift $&operating_start 0 $&operating_step
end
let operating_last = length(v(vdd)) - 1
.endc
