* Cruvel current DAC

.subckt dac tail0 tail1 tail2 tail3 vdac master b3 b2 b1 b0 vdd vss

* vdac master
* a quarter of a unit at 500 uA, in the array so it shares the units' gradient and source strap;
* its drain goes to the lvt cascode in the bias cell
XM0 master vdac vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=31.7 ps=42.3

* bit 0, one unit
XS0 b0 vdac g0 vdd vss dac_switch
XU1 tail0 g0 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138

* bit 1, two units
XS1 b1 vdac g1 vdd vss dac_switch
XU2 tail1 g1 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
XU3 tail1 g1 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138

* bit 2, four units
XS2 b2 vdac g2 vdd vss dac_switch
XU4 tail2 g2 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
XU5 tail2 g2 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
XU6 tail2 g2 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
XU7 tail2 g2 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138

* bit 3, eight units
XS3 b3 vdac g3 vdd vss dac_switch
XU8 tail3 g3 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
XU9 tail3 g3 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
XU10 tail3 g3 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
XU11 tail3 g3 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
XU12 tail3 g3 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
XU13 tail3 g3 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
XU14 tail3 g3 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
XU15 tail3 g3 vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=127 ps=138
.ends dac

.subckt dac_switch bit vdac gate vdd vss

* bit inverter
XM1 bitn bit vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM2 bitn bit vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* pass gate to vdac
* sized for the eight-unit group: near 100 ohm against 16 pF of gate, so a group settles with vdac
* lvt, because at ss, -40 C and 1.62 V a standard nfet passes no more than about vdac
XM3 vdac bit gate vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2
XM4 vdac bitn gate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=8.58 ps=8.58

* pull-down when off
* wide to hold the off gate within 2 mV of vss against the tail's coupling at the clock edges,
* because ff_hot's 1.98 V supply is the devices' limit and any dip overstresses XM4 and XM5
XM5 gate bitn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=10 ad=11.6 as=13.9 pd=42.9 ps=51.5
.ends dac_switch
