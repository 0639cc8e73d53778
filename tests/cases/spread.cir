Spread of the settled Iref of five starts
ILOAD 0 LOAD 5n
VLOAD LOAD 0 0

.control
tran 10u 1m
compose unique_settled values @SETTLED@
.endc

.include @BENCHES@/spread.inc
.end
