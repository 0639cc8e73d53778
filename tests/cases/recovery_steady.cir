Load current that sags to 4.6 nA and never falls below 4.5 nA
IPWL 0 LOAD pwl(0 5n 1m 4.6n 2m 5n 3m 5n)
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
