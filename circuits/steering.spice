* Cruvel steering pair

.subckt steering gp gn bootp bootn tail out vcas vld npre vss

* lvt switch pair
* W 1000 at L 0.15: about 0.85 V of Vgs at 31 mA at ss, -40 C
* 10 um fingers, because the generator contacts a gate this short at one end only
XM1 main gp tail vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 ad=165 as=194 pd=1033 ps=1238.8
XM2 dummy gn tail vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 ad=165 as=194 pd=1033 ps=1238.8

* cascodes
* thick devices take out and vld; near 0.15 V of triode drop at 31 mA with vcas 2.5 V
XM3 out vcas main vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=174 as=145 pd=1234.8 ps=1029
XM4 vld vcas dummy vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=174 as=145 pd=1234.8 ps=1029

* tail keeper
* 0.15 times the npre diode, 15 uA, so that at code 0 the pair still conducts and its drains stay
* under 1.98 V against the body
XM7 tail npre vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38

* laser pre-bias cell
* A cascode of its own from out, with no switch below it, so no gate edge reaches the pre-bias.
* Through the main cascode, gp's rise coupled into the main node before each rising edge and starved it.
* Cascode at the main cascode's density for 1 mA, 30 um in 10 um fingers.
XM6 out vcas pre vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.6 ps=41.6
* 9.5 times the npre diode at its length, 1 mA with its drain near 1 V
XM5 pre npre vss vss sky130_fd_pr__nfet_01v8 w=57 l=0.5 nf=6 ad=8.27 as=11 pd=30.2 ps=40.3

* cascode charge compensation
* The main cascode turns on from off at each rising edge, and the drain's share of its channel charge
* lifts out by about 40 mV, which reaches the laser as a dip of 0.7 mA under the pre-bias. The main node
* falls by about 0.5 V at that instant, so 10 x 10 um of MIM from it takes the same charge back out.
XC1 out main sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* switch neutralisation
* The main gate's rise, before the switch conducts, couples through the switch's gate-drain capacitance into
* the main node, and at ss_hot, where the main cascode sits in triode between pulses, on into out, so the
* laser dips 0.1 mA under its pre-bias. The dummy gate falls too slowly by design to cancel it, so the
* opposite bootstrap output, which falls as fast as the main gate rises, takes the charge back through
* 12 x 12 um of MIM, and the dummy side gets the same.
XC2 bootn main sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC3 bootp dummy sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends steering
