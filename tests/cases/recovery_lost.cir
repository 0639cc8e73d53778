Load current that rises, falls to 3 nA at 1.2 ms and stays there
IPWL 0 LOAD pwl(0 0 0.2m 5n 1m 5n 1.2m 3n 3m 3n)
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
