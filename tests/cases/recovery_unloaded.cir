Load current into a resistor, with no VLOAD branch to read
IPWL 0 LOAD pwl(0 0 0.1m 1n 1.5m 6n 3m 6n)
RLOAD LOAD 0 1k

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
