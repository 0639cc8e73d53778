Starter share of the supply current at the operating point
ILOAD 0 LOAD 5n
VLOAD LOAD 0 0

.control
op
let starter_na = @STARTER@
let supply_na = @SUPPLY@
.endc

.include @BENCHES@/share.inc
.end
