* Cruvel overstress with a shorted laser

.include ../circuits/cruvel.spice
.include fixture.spice

.param code=15

* supplies
Vdd vdd 0 {vdd}
Vld vld 0 {vld}
Vchip vld vldchip 0
Iref 0 iref 100u

* bits of code
Vb3 b3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vb2 b2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vb1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb0 b0 0 {vdd * (code - 2 * floor(code / 2))}

* driver and a load whose laser is shorted
Xclk inp inn clock_drive start=2n
Xdut inp inn b3 b2 b1 b0 iref out vdd vldchip 0 cruvel
Xload out vld laser_load knee=0 resistance=1m

.control
set max_step = 5p
foreach code 0 1 15
  * restart from the balanced operating point at this code
  alterparam code = $code
  reset
  tran 5p 62n 0 $max_step
  write shorted_{$code}.raw

  * operating point check: 1 mA pre-bias plus half of the code current
  meas tran laser_mean_a avg i(v.xload.vknee) from=46n to=62n
  let laser_mean_ma = 1000 * laser_mean_a
  let expected_ma = 1 + $code
  if abs(laser_mean_ma - expected_ma) > 0.1 * expected_ma
    echo Error: code $code laser mean $&laser_mean_ma mA is more than 10% from $&expected_ma mA
  end

  * out with the laser shorted
  meas tran out_high_v max v(out) from=2n to=62n
  meas tran out_low_v min v(out) from=46n to=62n
  destroy all
end
.endc
.end
