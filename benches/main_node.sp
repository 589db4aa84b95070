* Cruvel main nodes

.include header.spice
.include cells.spice
.include fixture.spice

* off state, set by the model bench from its limiter and core runs
.param limiter_high=1.69 limiter_low=1.05 gate_swing=0.28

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

* limiter outputs and gates with the laser off
Vlp lp 0 {limiter_low}
Vln ln 0 {limiter_high}
Bgp biasp 0 v = v(vmid) - {gate_swing}
Bgn biasn 0 v = v(vmid) + {gate_swing}

XCORE lp ln lp ln biasp biasn nbias npre vdac master vcas b3 b2 b1 b0 out vdd vldchip 0 core
XBIAS iref vdac master vmid nbias npre nlim vcas vdd vldchip 0 bias
Xload out vld laser_load

* test currents into the main nodes of cells 0 to 3
Imain0 0 xcore.xsw.main0 dc 0 ac 0
Imain1 0 xcore.xsw.main1 dc 0 ac 0
Imain2 0 xcore.xsw.main2 dc 0 ac 0
Imain3 0 xcore.xsw.main3 dc 0 ac 0

* holding sources on the main nodes and on out, open until connected
* Four equal resistors to one source hold every main node at the same level, and the source carries
* the cells' summed current.
Rhold0 xcore.xsw.main0 hold 1e12
Rhold1 xcore.xsw.main1 hold 1e12
Rhold2 xcore.xsw.main2 hold 1e12
Rhold3 xcore.xsw.main3 hold 1e12
Vhold hold 0 dc 0 ac 0
Rout out outhold 1e12
Vout outhold 0 dc 0

.control
* off state
op
let main_off_0_v = v(xcore.xsw.main0)
let main_off_1_v = v(xcore.xsw.main1)
let main_off_2_v = v(xcore.xsw.main2)
let main_off_3_v = v(xcore.xsw.main3)
let main_off_v = (main_off_0_v + 2 * main_off_1_v + 4 * main_off_2_v + 8 * main_off_3_v) / 15
let out_off_v = v(out)
let laser_off_a = i(v.xload.vknee)
print main_off_0_v main_off_1_v main_off_2_v main_off_3_v main_off_v out_off_v laser_off_a

* The sweep stops 0.1 V above the off level, where the cascodes no longer conduct. The end is
* kept as a variable, because the AC run below makes a plot of its own that hides the op's vectors.
let top = main_off_v + 0.1
set sweep_top = $&top

* admittance of the free main nodes
* One ampere a unit into each cell (1, 2, 4 and 8), so that cells in proportion move together.
alter @imain0[acmag] = 1
alter @imain1[acmag] = 2
alter @imain2[acmag] = 4
alter @imain3[acmag] = 8
ac dec 40 10meg 20g
let main0 = v(xcore.xsw.main0)
let main1 = v(xcore.xsw.main1)
let main2 = v(xcore.xsw.main2)
let main3 = v(xcore.xsw.main3)
write main_node.raw main0 main1 main2 main3
alter @imain0[acmag] = 0
alter @imain1[acmag] = 0
alter @imain2[acmag] = 0
alter @imain3[acmag] = 0

* summed node current and laser current against the held main nodes
alter rhold0 = 1e-3
alter rhold1 = 1e-3
alter rhold2 = 1e-3
alter rhold3 = 1e-3
dc vhold 0.3 $sweep_top 0.005
let node = i(vhold)
let laser = i(v.xload.vknee)
write main_sweep.raw node laser

* coupling from the held main nodes into a held out
* Out is held at the level that the load gives it at each point, so the AC current into vout is
* the cascodes' drain current and the coupling capacitances alone, with no delay of the line.
alter @vhold[acmag] = 1
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let level = 0.3 + 0.1 * $index
  alter vhold dc = $&level
  alter rout = 1e12
  op
  let out_level = v(out)
  let coupling_level_$index = (v(xcore.xsw.main0) + 2 * v(xcore.xsw.main1) + 4 * v(xcore.xsw.main2) + 8 * v(xcore.xsw.main3)) / 15
  print coupling_level_$index
  alter vout dc = $&out_level
  alter rout = 1e-3
  ac lin 1 200meg 200meg
  let coupling_$index = imag(i(vout)) / (2 * pi * 200e6)
  let main_held_$index = -imag(i(vhold)) / (2 * pi * 200e6)
  print coupling_$index main_held_$index
end
.endc
.end
