* Cruvel overstress with a shorted laser

.include ../circuits/cruvel.spice
.include fixture.spice

* supplies
Vdd vdd 0 {vdd}
Vld vld 0 {vld}
Vchip vld vldchip 0
Iref 0 iref 100u

* code 15
Vb3 b3 0 {vdd}
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}

* driver and a load whose laser is shorted
Xclk inp inn clock_drive start=2n
Xdut inp inn b3 b2 b1 b0 iref out vdd vldchip 0 cruvel
Xload out vld laser_load knee=0 resistance=1m

.control
tran 5p 62n 0 20p
write shorted.raw

* operating point check: 1 mA pre-bias plus half of 30 mA
meas tran laser_mean_a avg i(v.xload.vknee) from=46n to=62n
if abs(laser_mean_a - 16m) > 1.6m
  echo Error: laser mean current $&laser_mean_a A is more than 10% from 16 mA
end

* out with the laser shorted
meas tran out_high_v max v(out) from=2n to=62n
meas tran out_low_v min v(out) from=46n to=62n
.endc
.end
