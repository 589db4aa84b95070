* Cruvel pulse shape and delay against code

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

* driver and load
Xclk inp inn clock_drive start=2n
Xdut inp inn b3 b2 b1 b0 iref out vdd vldchip 0 cruvel
Xload out vld laser_load

.control
* The step study moved the spread of the rising delays by 0.68 ps at 5 ps, so the step is 2.5 ps.
set max_step = 2.5p
* code 0 is run for the overstress check only
foreach code 0 1 7 15
  * restart from the balanced operating point at this code
  alterparam code = $code
  reset

  * run the clock 100 ns before the four measured periods
  tran 5p 118n 0 $max_step
  write codes_{$code}.raw

  * operating point check: 1 mA pre-bias plus half of the code current
  meas tran laser_mean_a avg i(v.xload.vknee) from=102n to=118n
  let laser_mean_ma = 1000 * laser_mean_a
  let expected_ma = 1 + $code
  echo code $code: laser mean $&laser_mean_ma mA
  if abs(laser_mean_ma - expected_ma) > 0.1 * expected_ma
    echo Error: code $code laser mean $&laser_mean_ma mA is more than 10% from $&expected_ma mA
  end
  destroy all
end
.endc
.end
