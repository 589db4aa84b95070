* Cruvel follower headroom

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

* lone copies of each follower's M1
* each copies the drain, gate (limiter output) and source of M1, body on source as drawn
Bpd pdrain 0 v=v(xdut.xcore.xfp.drain)
Bpg pgate 0 v=v(xdut.lp)
Bps psource 0 v=v(xdut.xcore.xfp.source)
Xfp pdrain pgate psource psource sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=52.9 ps=63.5
Bnd ndrain 0 v=v(xdut.xcore.xfn.drain)
Bng ngate 0 v=v(xdut.ln)
Bns nsource 0 v=v(xdut.xcore.xfn.source)
Xfn ndrain ngate nsource nsource sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=52.9 ps=63.5

.control
save i(v.xload.vknee) v(pdrain) v(psource) v(ndrain) v(nsource) @m.xfp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 10p 106n 0 20p

* operating point check: 1 mA pre-bias plus half of 30 mA
meas tran laser_mean_a avg i(v.xload.vknee) from=102n to=106n
if abs(laser_mean_a - 16m) > 1.6m
  echo Error: laser mean current $&laser_mean_a A is more than 10% from 16 mA
end

* worst instant of one full period, both followers
let margin_p = v(pdrain) - v(psource) - @m.xfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_n = v(ndrain) - v(nsource) - @m.xfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran margin_p_v min margin_p from=102n to=106n
meas tran margin_n_v min margin_n from=102n to=106n
let margin_mv = 1000 * min(margin_p_v, margin_n_v)
print margin_mv
.endc
.end
