* Cruvel transient at full scale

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

* driver and load
Xclk inp inn clock_drive start=2n
Xdut inp inn b3 b2 b1 b0 iref out vdd vldchip 0 cruvel
Xload out vld laser_load

* lone devices
* set after the transient to voltages of the core's own devices, then solved by op,
* so the figures survive extraction and the transient carries no copy
Vud ud 0 0
Vug ug 0 0
Xunit ud ug 0 0 sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
Vod od 0 0
Vog og 0 0
Vos os 0 0
Xoff od og os 0 sky130_fd_pr__nfet_01v8_lvt w=528 l=0.15 nf=48 ad=87.1 as=102 pd=545 ps=654

.control
set max_step = 5p
tran 5p 118n 0 $max_step
write tran.raw

* laser and supply
meas tran laser_mean_a avg i(v.xload.vknee) from=102n to=118n
meas tran vdd_a avg i(vdd) from=102n to=118n
let core_ma = -1000 * vdd_a
print core_ma

* stack at the on and off instants, every cell
foreach cell 0 1 2 3
  meas tran tail_min_$cell min v(xdut.xcore.tail$cell) from=102n to=118n
  meas tran tail_max_$cell max v(xdut.xcore.tail$cell) from=102n to=118n
  meas tran dummy_peak_$cell max v(xdut.xcore.xsw_dummy$cell) from=102n to=118n
  meas tran main_peak_$cell max v(xdut.xcore.xsw_main$cell) from=102n to=118n
end
let tail_min_v = min(min(tail_min_0, tail_min_1), min(tail_min_2, tail_min_3))
let tail_max_v = max(max(tail_max_0, tail_max_1), max(tail_max_2, tail_max_3))
let lvt_drain_peak_v = max(max(dummy_peak_0, dummy_peak_1), max(dummy_peak_2, dummy_peak_3))
let lvt_main_peak_v = max(max(main_peak_0, main_peak_1), max(main_peak_2, main_peak_3))
print tail_min_v tail_max_v lvt_drain_peak_v lvt_main_peak_v
meas tran unit_gate_v avg v(xdut.xcore.xdac_g3) from=102n to=118n

* drops in the bit 3 cell, whose density every cell shares
let casc = v(out) - v(xdut.xcore.xsw_main3)
let switch = v(xdut.xcore.xsw_main3) - v(xdut.xcore.tail3)
meas tran casc_drop_on_v avg casc from=103n to=104n
meas tran switch_drop_on_v avg switch from=103n to=104n
meas tran gp_high max v(xdut.xcore.gp) from=102n to=118n
meas tran gp_low min v(xdut.xcore.gp) from=102n to=118n
meas tran gn_high max v(xdut.xcore.gn) from=102n to=118n
meas tran gn_low min v(xdut.xcore.gn) from=102n to=118n
let gate_peak_swing_v = min(gp_high - gp_low, gn_high - gn_low)
print gate_peak_swing_v

* settled levels of the gates and the bit 3 cell, last 0.8 ns of each half period
* the laser is on in even halves, where gp is high and the dummy device is off
let gp_level = vector(8)
let gn_level = vector(8)
foreach half 0 1 2 3 4 5 6 7
  let begin = 103.2n + 2n * $half
  let end = begin + 0.8n
  meas tran gp_settled_$half avg v(xdut.xcore.gp) from=$&begin to=$&end
  meas tran gn_settled_$half avg v(xdut.xcore.gn) from=$&begin to=$&end
  meas tran main_settled_$half avg v(xdut.xcore.xsw_main3) from=$&begin to=$&end
  meas tran dummy_settled_$half avg v(xdut.xcore.xsw_dummy3) from=$&begin to=$&end
  meas tran tail_settled_$half avg v(xdut.xcore.tail3) from=$&begin to=$&end
  let gp_level[$half] = gp_settled_$half
  let gn_level[$half] = gn_settled_$half
end

* settled swing of each gate in each period
let gate_swings = vector(8)
let cycle = 0
while cycle < 4
  let gate_swings[2 * cycle] = gp_level[2 * cycle] - gp_level[2 * cycle + 1]
  let gate_swings[2 * cycle + 1] = gn_level[2 * cycle + 1] - gn_level[2 * cycle]
  let gp_swing = gate_swings[2 * cycle]
  let gn_swing = gate_swings[2 * cycle + 1]
  echo period $&cycle: settled gate swing gp $&gp_swing V, gn $&gn_swing V
  let cycle = cycle + 1
end
let gate_swing_v = vecmin(gate_swings)
print gate_swing_v

* off device of the bit 3 cell in the same windows
foreach half 0 2 4 6
  let off_drain_$half = dummy_settled_$half
  let off_gate_$half = gn_settled_$half
  let off_source_$half = tail_settled_$half
end
foreach half 1 3 5 7
  let off_drain_$half = main_settled_$half
  let off_gate_$half = gp_settled_$half
  let off_source_$half = tail_settled_$half
end
set tail_low = "$&tail_min_v"
set unit_gate = "$&unit_gate_v"

* worst DAC unit margin at the lowest tail
alter vud dc = $tail_low
alter vug dc = $unit_gate
op
let unit_margin_v = $tail_low - @m.xunit.msky130_fd_pr__nfet_01v8[vdsat]
print unit_margin_v

* off-branch current of each half period, in % of the cell's 16 mA
foreach half 0 1 2 3 4 5 6 7
  let drain = tran1.off_drain_$half
  let gate = tran1.off_gate_$half
  let source = tran1.off_source_$half
  alter vod dc = $&drain
  alter vog dc = $&gate
  alter vos dc = $&source
  op
  let share = 100 * @m.xoff.msky130_fd_pr__nfet_01v8_lvt[id] / 16m
  set share_$half = "$&share"
  echo half $half: off-branch current $&share % of 16 mA
end
let off_on_pct = max(max($share_0, $share_2), max($share_4, $share_6))
let off_off_pct = max(max($share_1, $share_3), max($share_5, $share_7))
let off_branch_pct = max(off_on_pct, off_off_pct)
print off_on_pct off_off_pct off_branch_pct
setplot tran1

* operating point check: 1 mA pre-bias plus half of 30 mA
if abs(laser_mean_a - 16m) > 1.6m
  echo Error: laser mean current $&laser_mean_a A is more than 10% from 16 mA
end
.endc
.end
