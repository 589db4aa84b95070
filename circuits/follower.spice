* Cruvel follower

.subckt follower in boot gate bias nbias nfall vdd vss

* bootstrapped source follower
* M1 in deep n-well, body on source, so gain is near 1 and the swing is kept
XM1 drain in source source sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=14 ad=20.3 as=23.2 pd=74.1 ps=84.6
* M2 native drives M1's drain, so M1's Cgd no longer loads the limiter
* Its gate takes the limiter's bootstrap output, not M1's input: M1's load current flows through M2,
* so M1's drain lags, and M2's gate on M1's input made a negative conductance there that rang near 1 GHz.
* W 200 keeps M2's Vgs, and with it M1's drain lag, small at M1's peak current
XM2 vdd boot drain vss sky130_fd_pr__nfet_03v3_nvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=105.8 ps=116.4

* sink in two halves
* 12.5 times the nbias diode each, at its length, so 1.25 mA a half at a Vdsat near 0.15 V
* The second half (nfall on nbias) is on in the main side only, so gp falls fast and cuts the laser off
* cleanly, while the dummy side's gate falls at half the rate: the gates then cross near the top at the
* laser's rising edge, the tail does not dip, and the laser current does not overshoot.
XM3 source nbias vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.25 nf=30 ad=43.5 as=46.4 pd=158.7 ps=169.3
XM4 source nfall vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.25 nf=30 ad=43.5 as=46.4 pd=158.7 ps=169.3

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
