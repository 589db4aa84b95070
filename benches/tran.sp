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

* lone devices that copy terminal voltages of the core
Eud ud 0 xdut.xcore.tail 0 1
Eug ug 0 xdut.xcore.xdac.g3 0 1
Xunit ud ug 0 0 sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
Edd dd 0 xdut.xcore.xsw.dummy 0 1
Edg dg 0 xdut.xcore.gn 0 1
Eds ds 0 xdut.xcore.tail 0 1
Xdummy dd dg ds 0 sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=50 ad=145 as=151 pd=514 ps=535
Emd md 0 xdut.xcore.xsw.main 0 1
Emg mg 0 xdut.xcore.gp 0 1
Xmain md mg ds 0 sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=50 ad=145 as=151 pd=514 ps=535

.save all @m.xunit.msky130_fd_pr__nfet_01v8[vdsat] @m.xdummy.msky130_fd_pr__nfet_01v8_lvt[id] @m.xmain.msky130_fd_pr__nfet_01v8_lvt[id]

.control
tran 5p 118n 0 20p
write tran.raw

* laser and supply
meas tran laser_mean_a avg i(v.xload.vknee) from=102n to=118n
meas tran vdd_a avg i(vdd) from=102n to=118n
let core_ma = -1000 * vdd_a
print core_ma

* stack at the on and off instants
let on = (time ge 102n) * (time le 118n)
meas tran tail_min_v min v(xdut.xcore.tail) from=102n to=118n
meas tran tail_max_v max v(xdut.xcore.tail) from=102n to=118n
meas tran lvt_drain_peak_v max v(xdut.xcore.xsw.dummy) from=102n to=118n
meas tran lvt_main_peak_v max v(xdut.xcore.xsw.main) from=102n to=118n
let unit_margin = v(ud) - @m.xunit.msky130_fd_pr__nfet_01v8[vdsat]
meas tran unit_margin_v min unit_margin from=102n to=118n
let casc = v(out) - v(xdut.xcore.xsw.main)
let switch = v(xdut.xcore.xsw.main) - v(xdut.xcore.tail)
meas tran casc_drop_on_v avg casc from=103n to=104n
meas tran switch_drop_on_v avg switch from=103n to=104n
meas tran gp_high max v(xdut.xcore.gp) from=102n to=118n
meas tran gp_low min v(xdut.xcore.gp) from=102n to=118n
meas tran gn_high max v(xdut.xcore.gn) from=102n to=118n
meas tran gn_low min v(xdut.xcore.gn) from=102n to=118n
let gate_swing_v = min(gp_high - gp_low, gn_high - gn_low)
print gate_swing_v

* off-branch current in each half period, settled part
meas tran off_on1 avg @m.xdummy.msky130_fd_pr__nfet_01v8_lvt[id] from=103n to=104n
meas tran off_on2 avg @m.xdummy.msky130_fd_pr__nfet_01v8_lvt[id] from=107n to=108n
meas tran off_on3 avg @m.xdummy.msky130_fd_pr__nfet_01v8_lvt[id] from=111n to=112n
meas tran off_on4 avg @m.xdummy.msky130_fd_pr__nfet_01v8_lvt[id] from=115n to=116n
meas tran off_off1 avg @m.xmain.msky130_fd_pr__nfet_01v8_lvt[id] from=105n to=106n
meas tran off_off2 avg @m.xmain.msky130_fd_pr__nfet_01v8_lvt[id] from=109n to=110n
meas tran off_off3 avg @m.xmain.msky130_fd_pr__nfet_01v8_lvt[id] from=113n to=114n
meas tran off_off4 avg @m.xmain.msky130_fd_pr__nfet_01v8_lvt[id] from=117n to=118n
let off_on_pct = 100 * max(off_on1, max(off_on2, max(off_on3, off_on4))) / 30m
let off_off_pct = 100 * max(off_off1, max(off_off2, max(off_off3, off_off4))) / 30m
print off_on_pct off_off_pct

* operating point check: 1 mA pre-bias plus half of 30 mA
if abs(laser_mean_a - 16m) > 1.6m
  echo Error: laser mean current $&laser_mean_a A is more than 10% from 16 mA
end
.endc
.end
