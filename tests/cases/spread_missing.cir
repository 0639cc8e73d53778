Spread with no unique_settled vector
ILOAD 0 LOAD 5n
VLOAD LOAD 0 0

.control
tran 10u 1m
.endc

.include @BENCHES@/spread.inc
.end
