* SPREAD OF SETTLED CURRENTS
* Reads unique_settled, the settled Iref in nA of the operating point and of
* every forced start, and prints iref_spread_pct, the difference between the
* largest and the least as a share of the largest. A start that stays at
* zero gives 100 %.
.control
let unique_largest = vecmax(unique_settled)
if unique_largest <= 0
  meas tran iref_spread_pct when i(vload)=-1 rise=1
else
  let iref_spread_pct = 100 * (unique_largest - vecmin(unique_settled)) / unique_largest
end
print iref_spread_pct
.endc
