* Resistor divider for the block-run tests

V1 in 0 1.8
R1 in mid 1k
R2 mid 0 2k

.control
op
let mid_v = v(mid)
print mid_v
.endc
.end
