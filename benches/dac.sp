* Cruvel DAC transfer, every code

.include ../circuits/cruvel.spice
.include fixture.spice

.param code=0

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
* The step study moved the low codes' peaks by up to 0.14% of their level at 5 ps, so the step is 2.5 ps.
set max_step = 2.5p
save i(v.xload.vknee) v(xdut.xcore.tail0) v(xdut.xcore.tail1) v(xdut.xcore.tail2) v(xdut.xcore.tail3) v(xdut.master)
let steered = vector(16)
let mean = vector(16)
let code = 0

while code < 16
  * restart from the balanced operating point at this code
  alterparam code = $&code
  reset

  * run the clock 100 ns before the three measured periods
  tran 20p 114n 0 $max_step
  set laser_file = dac_{$&code}.raw
  write $laser_file i(v.xload.vknee)

  * settled high and low levels of each period
  meas tran high1 avg i(v.xload.vknee) from=103.2n to=104n
  meas tran low1 avg i(v.xload.vknee) from=105.2n to=106n
  meas tran high2 avg i(v.xload.vknee) from=107.2n to=108n
  meas tran low2 avg i(v.xload.vknee) from=109.2n to=110n
  meas tran high3 avg i(v.xload.vknee) from=111.2n to=112n
  meas tran low3 avg i(v.xload.vknee) from=113.2n to=114n
  meas tran laser_mean avg i(v.xload.vknee) from=102n to=114n
  foreach cell 0 1 2 3
    meas tran tail_on_$cell avg v(xdut.xcore.tail$cell) from=103.2n to=104n
  end
  meas tran master_on avg v(xdut.master) from=103.2n to=104n
  let steered[code] = 1000 * (high1 + high2 + high3 - low1 - low2 - low3) / 3
  let mean[code] = 1000 * laser_mean
  let code_steered = steered[code]
  let code_mean = mean[code]
  echo code $&code: steered $&code_steered mA, laser mean $&code_mean mA, tails $&tail_on_0 $&tail_on_1 $&tail_on_2 $&tail_on_3 V, master drain $&master_on V

  * peak of the high half periods against the settled levels
  meas tran peak1 max i(v.xload.vknee) from=102n to=104n
  meas tran peak2 max i(v.xload.vknee) from=106n to=108n
  meas tran peak3 max i(v.xload.vknee) from=110n to=112n
  let peak_ma_$&code = 1000 * max(peak1, max(peak2, peak3))
  let high_ma_$&code = 1000 * (high1 + high2 + high3) / 3
  let low_ma_$&code = 1000 * (low1 + low2 + low3) / 3
  print peak_ma_$&code high_ma_$&code low_ma_$&code

  * operating point check: 1 mA pre-bias plus half of the code current
  let expected = 1 + code
  if abs(code_mean - expected) > 0.1 * expected
    echo Error: code $&code laser mean $&code_mean mA is more than 10% from $&expected mA
  end

  destroy all
  let code = code + 1
end

* error against code times 2 mA, code 0 against one step
let error = vector(16)
let error[0] = 100 * abs(steered[0]) / 2
let code = 1
while code < 16
  let error[code] = 100 * abs(steered[code] - 2 * code) / (2 * code)
  let code = code + 1
end
let error_pct = vecmax(error)

* smallest step between adjacent codes
let step = vector(15)
let code = 0
while code < 15
  let step[code] = steered[code + 1] - steered[code]
  let code = code + 1
end
let min_step_ma = vecmin(step)

* code of the largest error, the first on a tie
let worst_code = 0
let code = 1
while code < 16
  if error[code] > error[worst_code]
    let worst_code = code
  end
  let code = code + 1
end
print error_pct min_step_ma worst_code
.endc
.end
