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
* each copies the drain, gate (limiter output, which is M1's gate) and source of M1, body on source as drawn
Epd pdrain 0 xdut.xcore.xfp_drain 0 1
Epg pgate 0 xdut.lp 0 1
Eps psource 0 xdut.xcore.xfp_source 0 1
Xfp pdrain pgate psource psource sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=14 ad=20.3 as=23.2 pd=74.1 ps=84.6
End ndrain 0 xdut.xcore.xfn_drain 0 1
Eng ngate 0 xdut.ln 0 1
Ens nsource 0 xdut.xcore.xfn_source 0 1
Xfn ndrain ngate nsource nsource sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=14 ad=20.3 as=23.2 pd=74.1 ps=84.6

* lone copies of each follower's sink
* drain on the follower's source, gate on nbias, source and body on vss; the size follows one sink half (XM3)
.param sink_w=300 sink_l=0.25 sink_nf=30 sink_ad=43.5 sink_as=46.4 sink_pd=158.7 sink_ps=169.3
Esg sinkgate 0 xdut.nbias 0 1
Espd psink 0 xdut.xcore.xfp_source 0 1
Xsp psink sinkgate 0 0 sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l} nf={sink_nf} ad={sink_ad} as={sink_as} pd={sink_pd} ps={sink_ps}
Esnd nsink 0 xdut.xcore.xfn_source 0 1
Xsn nsink sinkgate 0 0 sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l} nf={sink_nf} ad={sink_ad} as={sink_as} pd={sink_pd} ps={sink_ps}

.control
set max_step = 5p
save i(v.xload.vknee) v(pdrain) v(psource) v(ndrain) v(nsource) @m.xfp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save v(psink) v(nsink) @m.xsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xsn.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 106n 0 $max_step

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

* sink margin over the same period
let sink_p = v(psink) - @m.xsp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_n = v(nsink) - @m.xsn.msky130_fd_pr__nfet_01v8[vdsat]
meas tran sink_p_v min sink_p from=102n to=106n
meas tran sink_n_v min sink_n from=102n to=106n
let sink_margin_mv = 1000 * min(sink_p_v, sink_n_v)
print sink_margin_mv
.endc
.end
