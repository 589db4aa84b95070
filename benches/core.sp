* Cruvel core alone at full scale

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

* limiter stand-in, bias cell and load
Xdrive lp ln limiter_drive start=2n
Xboot bp bn limiter_drive start=2n
Xbias iref vdac master vmid nbias npre nlim vcas vdd vldchip 0 bias
Xdut lp ln bp bn vmid vmid nbias npre vdac master vcas b3 b2 b1 b0 out vdd vldchip 0 core
Xload out vld laser_load

.control
save i(v.xload.vknee)
tran 5p 62n 0 20p
write core.raw

* operating point check: 1 mA pre-bias plus half of 30 mA
meas tran laser_mean_a avg i(v.xload.vknee) from=46n to=62n
if abs(laser_mean_a - 16m) > 1.6m
  echo Error: laser mean current $&laser_mean_a A is more than 10% from 16 mA
end
.endc
.end
