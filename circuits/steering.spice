* Cruvel steering pair

.subckt steering gp gn tail out vcas vld npre vss

* lvt switch pair
* W 1000 at L 0.15: about 0.85 V of Vgs at 31 mA at ss, -40 C
* 10 um fingers, because the generator contacts a gate this short at one end only
XM1 main gp tail vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 ad=165 as=194 pd=1033 ps=1238.8
XM2 dummy gn tail vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 ad=165 as=194 pd=1033 ps=1238.8

* cascodes
* thick devices take out and vld; near 0.15 V of triode drop at 31 mA with vcas 2.5 V
XM3 out vcas main vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=174 as=145 pd=1234.8 ps=1029
XM4 vld vcas dummy vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=174 as=145 pd=1234.8 ps=1029

* laser pre-bias
* The pre-bias is drawn through the main cascode, so the cascode keeps 1 mA while the switch is off.
* Fed from out by its own cascode, the main node crept up on subthreshold current after each fall.
* 9.5 times the npre diode at its length: 1 mA with its drain at the main node's off level near 1.3 V,
* where channel-length modulation adds 6% against the diode's 0.87 V. Its own diode at L 0.5 um, not the
* sinks' short one, so the pre-bias moves little with the main node between the laser's states.
XM5 main npre vss vss sky130_fd_pr__nfet_01v8 w=57 l=0.5 nf=6 ad=8.27 as=11 pd=30.2 ps=40.3
.ends steering
