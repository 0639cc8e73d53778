* LAST TIME BELOW A LEVEL
* Reads the transient's i(vload) and the vectors recovery_from, recovery_to
* and recovery_level, and leaves recovery_ms, the time from recovery_from to
* the last crossing of the level inside the window. A current that never
* falls below the level there gives 0. A current that ends the window below
* the level has no such time, so the measure is made to fail, which voids
* the run instead of passing it.
.control
meas tran recovery_end find i(vload) at=$&recovery_to
let recovery_window = (time ge recovery_from) * (time le recovery_to)
let recovery_lowest = vecmin(i(vload) * recovery_window + (1 - recovery_window))
if recovery_end < recovery_level
  meas tran recovery_s when i(vload)=-1 rise=1
else
  if recovery_lowest >= recovery_level
    let recovery_s = recovery_from
  else
    meas tran recovery_s when i(vload)=$&recovery_level cross=last from=$&recovery_from to=$&recovery_to
  end
end
let recovery_ms = (recovery_s - recovery_from) * 1e3
.endc
