* Device of a model that does not exist

V1 in 0 1.8
M1 in in 0 0 nokit_nfet w=1u l=1u

.control
op
let drain_a = i(v1)
print drain_a
.endc
.end
