* STARTER SHARE
* Reads starter_na and supply_na, the supply current of the start-up circuit
* and of the whole block, and prints starter_share_pct, the first as a share
* of the second. A supply current that is not above zero has no share, so
* the measure is made to fail, which voids the run. In a deck with no
* transient, as the op bench is, the meas fails all the same.
.control
if supply_na <= 0
  meas tran starter_share_pct when i(vload)=-1 rise=1
else
  let starter_share_pct = 100 * starter_na / supply_na
end
print starter_share_pct
.endc
