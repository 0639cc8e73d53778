Two windows in one deck, the first back above 4.5 nA at 2.55 ms, the second never
.param final=5n
IPWL 0 LOAD pwl(0 0 0.2m 5n 1m 5n 1.2m 3n 3m {final})
VLOAD LOAD 0 0

.control
tran 1u 3m
let recovery_from = 0
let recovery_to = 3m
let recovery_level = 0.9 * 5n
.endc

.include @BENCHES@/recovery.inc

.control
set first = $&recovery_ms

* SECOND WINDOW
alterparam final=3n
reset
tran 1u 3m
let recovery_from = 0
let recovery_to = 3m
let recovery_level = 0.9 * 5n
.endc

.include @BENCHES@/recovery.inc

.control
let first_ms = $first
print first_ms
print recovery_ms
.endc
.end
