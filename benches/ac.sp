* Cruvel small-signal bandwidth at 20 mA

.include ../circuits/cruvel.spice
.include fixture.spice

* supplies
Vdd vdd 0 {vdd}
Vld vld 0 {vld}
Vchip vld vldchip 0
Iref 0 iref 100u

* code 10
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 {vdd}
Vb0 b0 0 0

* balanced inputs through 50 ohm, differential AC of 1 V
Vp sp 0 dc 1.2 ac 0.5
Vn sn 0 dc 1.2 ac 0.5 180
Rp sp inp 50
Rn sn inn 50

Xdut inp inn b3 b2 b1 b0 iref out vdd vldchip 0 cruvel
Xload out vld laser_load

.control
save i(v.xload.vknee) v(xdut.xcore.tail3) v(xdut.xcore.gp) v(xdut.xcore.gn) v(out) v(xdut.lp) v(xdut.ln)

* balanced operating point, with the bit 3 cell's tail
op
let tail_v = v(xdut.xcore.tail3)
let laser_dc_ma = 1000 * i(v.xload.vknee)
let gate_v = v(xdut.xcore.gp)
print tail_v laser_dc_ma gate_v

* operating point check: 1 mA pre-bias plus half of 20 mA
if abs(laser_dc_ma - 11) > 1.1
  echo Error: laser current at balance $&laser_dc_ma mA is more than 10% from 11 mA
end

* response from 10 MHz to 20 GHz
ac dec 40 10meg 20g
let limiter = v(xdut.lp) - v(xdut.ln)
write ac.raw i(v.xload.vknee) limiter

* limiter output bandwidth and peaking against 50 MHz
let limiter_db = db(limiter)
meas ac limiter_ref_db find limiter_db at=50meg
let limiter_gain_db = limiter_db - limiter_ref_db
meas ac limiter_bw_hz when limiter_gain_db=-3.0103 fall=1 from=50meg
meas ac limiter_peak_db max limiter_gain_db from=50meg
let limiter_bw_mhz = limiter_bw_hz / 1e6
print limiter_bw_mhz limiter_peak_db
.endc
.end
