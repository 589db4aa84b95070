* Cruvel VCSEL driver

.include limiter.spice
.include core.spice
.include bias.spice

.subckt cruvel inp inn b3 b2 b1 b0 iref out vdd vld vss

* limiter
XLIM inp inn lp ln bp bn nlim vdd vss limiter

* core, gates biased from vmid
XCORE lp ln bp bn vmid vmid nbias npre vdac master vcas b3 b2 b1 b0 out vdd vld vss core

* bias
XBIAS iref vdac master vmid nbias npre nlim vcas vdd vld vss bias
.ends cruvel
