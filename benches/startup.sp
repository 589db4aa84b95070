* Cruvel start-up in supply order

.include ../circuits/cruvel.spice
.include fixture.spice

* vdd ramps 20 ns into the run
* A faster ramp gives a longer figure, because vcas starts charging only once vdd and iref are up.
.param vdd_at=20n
.param vdd_ramp=1u

* supplies
* vld is up from the start: the fixture's laser conducts backwards while vld is under its 1.5 V knee
Vdd vdd 0 pwl(0 0 {vdd_at} 0 {vdd_at+vdd_ramp} {vdd})
Vld vld 0 {vld}
Vchip vld vldchip 0

* reference from the sensor's own vdd, so it ramps with vdd
Iref 0 iref pwl(0 0 {vdd_at} 0 {vdd_at+vdd_ramp} 100u)

* driver and load
* code 15, every bit tied to vdd; the clock runs from the start
Xclk inp inn clock_drive start=2n
Xdut inp inn vdd vdd vdd vdd iref out vdd vldchip 0 cruvel
Xload out vld laser_load

.control
let stop = 6u
save i(v.xload.vknee) v(vdd) v(xdut.vcas)
tran 10p $&stop 0 20p
write startup.raw

* vdd at 90% of its final level
meas tran vdd_end_v find v(vdd) at=$&stop
let vdd_90_v = 0.9 * vdd_end_v
meas tran vdd_90_s when v(vdd)=$&vdd_90_v rise=1

* operating point check at the end: 1 mA pre-bias plus half of 30 mA
let check_from = stop - 16n
meas tran laser_mean_a avg i(v.xload.vknee) from=$&check_from to=$&stop
if abs(laser_mean_a - 16m) > 1.6m
  echo Error: laser mean current $&laser_mean_a A is more than 10% from 16 mA
end

* swing of every period on an even grid
* high level in the last 0.8 ns of the high half period, low level in the last 0.8 ns of the low half
let laser = i(v.xload.vknee)
linearize laser
let step = time[1] - time[0]
let window = floor(0.8n / step + 0.5) - 1
let periods = floor((stop - 2n) / 4n)
let swing = vector(periods)
let last_short = -1
let period = 0
while period < periods
  let high_first = floor((3.2n + 4n * period) / step + 0.5)
  let low_first = floor((5.2n + 4n * period) / step + 0.5)
  let swing[period] = mean(laser[high_first, high_first + window]) - mean(laser[low_first, low_first + window])
  if swing[period] < 27m
    let last_short = period
  end
  let period = period + 1
end
let swing_end_ma = 1000 * swing[periods - 1]
print swing_end_ma

* first period from which every swing holds 27 mA, which the last 200 ns must show
if last_short > periods - 51
  echo Error: the laser swing is under 27 mA within the last 200 ns of the run
end
let ready_s = 2n + 4n * (last_short + 2)
let swing_ready_ns = 1e9 * (ready_s - tran1.vdd_90_s)
print swing_ready_ns
set ready_at = "$&ready_s"
setplot tran1

* vcas once the swing holds, and at the end, still short of its final level by its own RC
meas tran vcas_ready_v find v(xdut.vcas) at=$ready_at
meas tran vcas_end_v find v(xdut.vcas) at=$&stop
.endc
.end
