* Cruvel clock restart from rest

.include ../circuits/cruvel.spice
.include fixture.spice

* the code is raised 300 ns after the clock restarts
.param code_at=302n

* supplies
Vdd vdd 0 {vdd}
Vld vld 0 {vld}
Vchip vld vldchip 0
Iref 0 iref 100u

* code 0, then code 15
Vb3 b3 0 pwl(0 0 {code_at} 0 {code_at+1n} {vdd})
Vb2 b2 0 pwl(0 0 {code_at} 0 {code_at+1n} {vdd})
Vb1 b1 0 pwl(0 0 {code_at} 0 {code_at+1n} {vdd})
Vb0 b0 0 pwl(0 0 {code_at} 0 {code_at+1n} {vdd})

* driver and load
Xclk inp inn clock_restart start=2n
Xdut inp inn b3 b2 b1 b0 iref out vdd vldchip 0 cruvel
Xload out vld laser_load

.control
set max_step = 5p
save i(v.xload.vknee)
tran 10p 422n 0 $max_step
write restart.raw

* laser low level in the first periods after the restart, code 0
meas tran early_low_a avg i(v.xload.vknee) from=5.2n to=6n
let early_low_ma = 1000 * early_low_a
print early_low_ma

* levels 50 and 100 ns after the restart, which a code raised too early disturbs
meas tran high_50_a avg i(v.xload.vknee) from=51.2n to=52n
meas tran low_50_a avg i(v.xload.vknee) from=53.2n to=54n
meas tran high_100_a avg i(v.xload.vknee) from=99.2n to=100n
meas tran low_100_a avg i(v.xload.vknee) from=101.2n to=102n
let high_50ns_ma = 1000 * high_50_a
let low_50ns_ma = 1000 * low_50_a
let high_100ns_ma = 1000 * high_100_a
let low_100ns_ma = 1000 * low_100_a
print high_50ns_ma low_50ns_ma high_100ns_ma low_100ns_ma

* operating point check at the end: 1 mA pre-bias plus half of 30 mA
meas tran laser_mean_a avg i(v.xload.vknee) from=406n to=422n
if abs(laser_mean_a - 16m) > 1.6m
  echo Error: laser mean current $&laser_mean_a A is more than 10% from 16 mA
end
.endc
.end
