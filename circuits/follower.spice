* Cruvel follower

.subckt follower in gate bias nbias vdd vss

* bootstrapped source follower
* M1 in deep n-well, body on source, so gain is near 1 and the swing is kept
XM1 drain inr source source sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=14 ad=20.3 as=23.2 pd=74.1 ps=84.6
* M2 native drives M1's drain, so M1's Cgd no longer loads the limiter; 1.4 times narrower than M1
XM2 vdd inr drain vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=52.9 ps=63.5

* gate damping
* M1's drain current charges the coupling capacitor and the switch gate through M2, so the drain
* lags the gate (about 50 degrees at 1 GHz) and the bootstrapped Cgs2 and Cgd1 become a negative
* conductance of about 2 mS at 2 GHz. Undamped, the limiter output overshot vdd by 40 mV at ff_hot.
* About 440 ohm in series with both gates holds it to vdd. Less, or a split into a small resistor
* in M1's gate and a large one in M2's, fails the overstress check at ff_hot.
XR2 in inr vss sky130_fd_pr__res_high_po_1p41 l=0.8

* sink
* 30 times the nbias diode: 3 mA, wide for a low Vdsat under the low output level
XM3 source nbias vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=29 pd=95.2 ps=106

* coupling capacitor
* eleven 30 x 30 um MIM units, the generator's largest, 20 pF; bottom plate (c1) on the follower side
XC1 gate source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 gate source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 gate source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 gate source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 gate source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 gate source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 gate source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 gate source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 gate source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 gate source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 gate source sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias resistor
* 1.41 x 11.7 um of high poly, near 3 kohm, so the coupling corner is about 3 MHz
XR1 gate bias vss sky130_fd_pr__res_high_po_1p41 l=11.7
.ends follower
