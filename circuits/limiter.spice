* Cruvel limiter

.subckt limiter inp inn outp outn nlim vdd vss

* input pair
* W 120: near weak inversion at 1 mA, so 400 mV differential switches the pair at ss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.9 pd=67 ps=72.5
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.9 pd=67 ps=72.5

* loads
* 5.73 x 4 um of high poly: about 300 ohm with its heads
XR1 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=4
XR2 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=4

* tail
* 20 times the nlim diode, so 2 mA that follows 1/Rsheet
XM3 tail nlim vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=42.3 ps=52.9

* bleed on each load
* 15% of the tail keeps each output about 90 mV below vdd, so the overshoot of the followers'
* input at the rising edge leaves the pair's drains under vdd
XM4 outn nlim vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.2
XM5 outp nlim vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.2

* wire loads
C1 outp vss 30f
C2 outn vss 30f
C3 tail vss 20f
.ends limiter
