* Cruvel limiter

.subckt limiter inp inn outp outn bootp bootn nlim vdd vss

* input pair
* W 120: near weak inversion at 1 mA, so 400 mV differential switches the pair at ss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.9 pd=67 ps=72.5
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.9 pd=67 ps=72.5

* loads
* 5.73 x 4 um of high poly: about 300 ohm with its heads
XR1 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=4
XR2 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=4

* tail
* 23 times the nlim diode, so 2.3 mA that follows 1/Rsheet: 0.57 V of swing at ss_hot gives 0.5 V at
* the switch gates
XM3 tail nlim vss vss sky130_fd_pr__nfet_01v8 w=92 l=0.5 nf=8 ad=13.3 as=16.7 pd=48.3 ps=60.4

* bleed on each load
* 9% of the tail keeps each output about 60 mV below vdd, so the edge overshoot of the output at
* ss, -40 C and vdd 1.98 V leaves the pair's drains under 1.98 V
XM4 outn nlim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XM5 outp nlim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* bootstrap pair
* a copy of the stage above that drives only the followers' bootstrap devices, so their gates do not
* load the outputs that drive the followers
XM6 bootn inp boottail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.9 pd=67 ps=72.5
XM7 bootp inn boottail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.9 pd=67 ps=72.5
XR3 vdd bootn vss sky130_fd_pr__res_high_po_5p73 l=4
XR4 vdd bootp vss sky130_fd_pr__res_high_po_5p73 l=4
XM8 boottail nlim vss vss sky130_fd_pr__nfet_01v8 w=92 l=0.5 nf=8 ad=13.3 as=16.7 pd=48.3 ps=60.4
XM9 bootn nlim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XM10 bootp nlim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* wire loads
C1 outp vss 30f
C2 outn vss 30f
C3 tail vss 20f
C4 bootp vss 30f
C5 bootn vss 30f
C6 boottail vss 20f
.ends limiter
