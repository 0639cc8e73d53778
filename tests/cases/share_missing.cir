Starter share with no supply_na vector
ILOAD 0 LOAD 5n
VLOAD LOAD 0 0

.control
op
let starter_na = 0.2
.endc

.include @BENCHES@/share.inc
.end
