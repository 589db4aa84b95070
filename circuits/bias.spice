* Cruvel bias

.subckt bias iref vdac master vmid nbias npre nlim vcas vdd vld vss

* reference diode
* every bias but vdac is copied from this line
XM2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=4 ad=6.96 as=10.4 pd=26.3 ps=39.5

* copy of iref for the core biases
XM3 pbias iref vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=4 ad=6.96 as=10.4 pd=26.3 ps=39.5
XM4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8 nf=8 ad=23.2 as=29 pd=82.3 ps=103

* vdac master feed
* 5 x iref into the master in the core's DAC array, on a line of its own, so units switched onto
* vdac take their gate charge from this feed alone and the other biases hold
* L 2 keeps the mirror ratio within 2% as its drain moves over the corners
XM20 vdac pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=8 nf=40 ad=116 as=122 pd=412 ps=432
* a wide lvt cascode at low density holds the master's drain near the running tail, about 0.45 V
XM1 vdac vmid master vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=106 ps=116

* vmid replica
* lvt at the pair's density for half of full scale, on 0.35 V of poly
XM5 vmid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8 nf=8 ad=23.2 as=29 pd=82.3 ps=103
XM6 vmid vmid vref vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.88 as=1.88 pd=7.08 ps=7.08
XR1 vref vss vss sky130_fd_pr__res_high_po_1p41 l=14

* follower sink bias
XM7 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8 nf=8 ad=23.2 as=29 pd=82.3 ps=103
* wide and short for the sinks' low Vdsat
XM8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=13.2 ps=19.8

* pre-bias reference
XM21 npre pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8 nf=8 ad=23.2 as=29 pd=82.3 ps=103
XM22 npre npre vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=6.58 ps=6.58

* limiter tail bias
* native follower puts about 0.53 V on poly, so the limiter tail goes as 1/Rsheet and its swing holds
XM9 plim iref vlim vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=10.6 ps=10.6
XR2 vlim vss vss sky130_fd_pr__res_high_po_1p41 l=23.5
XM10 plim plim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=21.2 ps=31.7
XM11 nlim plim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=21.2 ps=31.7
XM12 nlim nlim vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58

* vcas reference from vld
* the sink is thin, so a thick cascode on vdd takes the 2.7 V of the pfet diode
XM13 kref iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=2 ad=3.48 as=6.96 pd=13.2 ps=26.3
XM14 pcas vdd kref vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=10.6 ps=10.6
XM15 pcas pcas vld vld sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=10.6 ps=10.6
XM16 vcas pcas vld vld sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=10.6 ps=10.6

* vcas stack
* thick diode tracks the cascode threshold, 32 kohm adds about 1.6 V above it
XR3 vcas vtop vss sky130_fd_pr__res_high_po_1p41 l=137
XM17 vtop vtop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=10.6 ps=10.6

* vcas decoupling
* each laser edge kicks about 1 pC into vcas
XC1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* wire loads
C1 vdac vss 40f
C2 vmid vss 40f
C3 nbias vss 30f
C15 npre vss 10f
C4 nlim vss 30f
C5 pbias vss 10f
C6 plim vss 10f
C7 pcas vss 10f
C8 master vss 5f
C14 iref vss 20f
C9 vref vss 5f
C10 vlim vss 5f
C11 kref vss 5f
C12 vtop vss 5f
.ends bias
