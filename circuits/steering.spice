* Cruvel steering cells

.subckt steering gp gn bootp bootn tail0 tail1 tail2 tail3 out vcas vld npre vss

* One cell per DAC bit, each in proportion to its current, so that every code sees the same main-node and
* tail charge per milliampere and so the same edge. A single pair sized for 31 mA made code 1 slew its
* main node with 2 mA: its rising edge came about 110 ps late and its fall early.

* bit 3, eight units
* lvt pair: 66 um a 2 mA unit at L 0.15, about 0.85 V of Vgs at 31 mA at ss, -40 C
* 11 um fingers, because the generator contacts a gate this short at one end only
XM30 main3 gp tail3 vss sky130_fd_pr__nfet_01v8_lvt w=528 l=0.15 nf=48 ad=87.1 as=102 pd=545 ps=654
XM31 dummy3 gn tail3 vss sky130_fd_pr__nfet_01v8_lvt w=528 l=0.15 nf=48 ad=87.1 as=102 pd=545 ps=654
* cascodes: thick devices take out and vld, near 0.15 V of triode drop at full current with vcas 2.5 V
XM32 out vcas main3 vss sky130_fd_pr__nfet_g5v0d10v5 w=528 l=0.5 nf=48 ad=91.9 as=76.6 pd=652 ps=543
XM33 vld vcas dummy3 vss sky130_fd_pr__nfet_g5v0d10v5 w=528 l=0.5 nf=48 ad=91.9 as=76.6 pd=652 ps=543
* keeper: about 1 uA a unit from the npre diode, so an off cell's drains stay under 1.98 V
XM34 tail3 npre vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=4 nf=8 ad=0.49 as=0.97 pd=4.7 ps=9.4
* cascode charge compensation and switch neutralisation, see bit 0
XC30 out main3 sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
XC31 bootn main3 sky130_fd_pr__cap_mim_m3_1 w=8.76 l=8.76
XC32 bootp dummy3 sky130_fd_pr__cap_mim_m3_1 w=8.76 l=8.76

* bit 2, four units
XM20 main2 gp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=264 l=0.15 nf=24 ad=43.6 as=51.2 pd=273 ps=327
XM21 dummy2 gn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=264 l=0.15 nf=24 ad=43.6 as=51.2 pd=273 ps=327
XM22 out vcas main2 vss sky130_fd_pr__nfet_g5v0d10v5 w=264 l=0.5 nf=24 ad=45.9 as=38.3 pd=326 ps=272
XM23 vld vcas dummy2 vss sky130_fd_pr__nfet_g5v0d10v5 w=264 l=0.5 nf=24 ad=45.9 as=38.3 pd=326 ps=272
XM24 tail2 npre vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=4 ad=0.24 as=0.49 pd=2.4 ps=4.7
XC20 out main2 sky130_fd_pr__cap_mim_m3_1 w=5.16 l=5.16
XC21 bootn main2 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XC22 bootp dummy2 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

* bit 1, two units
XM10 main1 gp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=132 l=0.15 nf=12 ad=21.8 as=25.6 pd=136 ps=164
XM11 dummy1 gn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=132 l=0.15 nf=12 ad=21.8 as=25.6 pd=136 ps=164
XM12 out vcas main1 vss sky130_fd_pr__nfet_g5v0d10v5 w=132 l=0.5 nf=12 ad=23.0 as=19.1 pd=163 ps=136
XM13 vld vcas dummy1 vss sky130_fd_pr__nfet_g5v0d10v5 w=132 l=0.5 nf=12 ad=23.0 as=19.1 pd=163 ps=136
XM14 tail1 npre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=2 ad=0.12 as=0.24 pd=1.2 ps=2.4
XC10 out main1 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
XC11 bootn main1 sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
XC12 bootp dummy1 sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38

* bit 0, one unit
XM00 main0 gp tail0 vss sky130_fd_pr__nfet_01v8_lvt w=66 l=0.15 nf=6 ad=10.9 as=12.8 pd=68.2 ps=81.8
XM01 dummy0 gn tail0 vss sky130_fd_pr__nfet_01v8_lvt w=66 l=0.15 nf=6 ad=10.9 as=12.8 pd=68.2 ps=81.8
XM02 out vcas main0 vss sky130_fd_pr__nfet_g5v0d10v5 w=66 l=0.5 nf=6 ad=11.5 as=9.57 pd=81.5 ps=67.9
XM03 vld vcas dummy0 vss sky130_fd_pr__nfet_g5v0d10v5 w=66 l=0.5 nf=6 ad=11.5 as=9.57 pd=81.5 ps=67.9
XM04 tail0 npre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
* The main cascode turns on from off at each rising edge, and the drain's share of its channel charge
* lifts out. The main node falls by about 0.5 V at that instant, so a MIM from it to out takes the same
* charge back out (6.7 um2 a unit).
XC00 out main0 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
* The main gate's rise couples through the switch's gate-drain capacitance into the main node before the
* switch conducts, and on into out, so the laser dips under its pre-bias. The opposite bootstrap output
* falls as fast as the main gate rises and takes the charge back (9.6 um2 a unit); the dummy side the same.
* Without these MIMs the laser falls to 0.07 mA at ff_hot in the schematic.
XC01 bootn main0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC02 bootp dummy0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* laser pre-bias cell
* A cascode of its own from out, with no switch below it, so no gate edge reaches the pre-bias.
* Through a main cascode, gp's rise coupled into the main node before each rising edge and starved it.
* Cascode at the main cascodes' density for 1 mA, 30 um in 10 um fingers.
XM6 out vcas pre vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.6 ps=41.6
* 9.5 times the npre diode at its length, 1 mA with its drain near 1 V
XM5 pre npre vss vss sky130_fd_pr__nfet_01v8 w=57 l=0.5 nf=6 ad=8.27 as=11 pd=30.2 ps=40.3
.ends steering
