Load current that rises, dips below 4.5 nA and is back above it at 1.2 ms
IPWL 0 LOAD pwl(0 0 0.2m 5n 0.8m 5n 1m 4n 1.4m 5n 3m 5n)
VLOAD LOAD 0 0

.control
tran 1u 3m
let recovery_from = 0
let recovery_to = 3m
let recovery_level = 0.9 * 5n
.endc

.include @BENCHES@/recovery.inc

.control
print recovery_ms
.endc
.end
