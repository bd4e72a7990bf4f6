* power stage: s1..s4 and the flying capacitor
.subckt power_stage vin vout vss g1 g2 g3 g3s g4

* phase 1, c_fly in series between vin and vout
* 400 um for about 23 ohm at ss_hot with 3.0 V of gate drive
xs1 ct g1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=116 pd=443 ps=443
* source at vout, so only vin - vout of drive and 1.35 V of body bias; 380 um for about 23 ohm at ss_hot
xs2 cb g2 vout vss sky130_fd_pr__nfet_g5v0d10v5 w=380 l=0.5 nf=38 ad=110 as=110 pd=421 ps=421

* phase 2, c_fly across vout
* same drive as s2, same size
xs3 ct g3 vout vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=0.5 nf=36 ad=104 as=104 pd=398 ps=398
* soft-start segment of s3, the only part on until soft start ends; narrow so that the first
* pulses from vout = 0 keep cb above -0.3 V at ff_cold, 3.6 V
xs3s ct g3s vout vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=23 ps=23
* full drive and no body bias; about half of s3's resistance, which holds cb above -0.3 V
* when c_fly, charged to vin - vout, is put across vout at 3.6 V
xs4 cb g4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=87 as=87 pd=333 ps=333

* flying capacitor, 25 units of 6 pF, top plate on ct
xc01 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc02 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc03 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc04 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc05 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc06 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc07 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc08 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc09 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc10 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc11 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc12 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc13 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc14 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc15 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc16 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc17 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc18 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc19 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc20 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc21 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc22 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc23 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc24 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xc25 ct cb sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8

* estimated wire loads
* met3 bottom plate over substrate (75000 um2) with its straps, plus the s2 and s4 drains
cwire_cb cb vss 1.2p
* top plate is shielded by the bottom plate; its straps and the s1 and s3 drains remain
cwire_ct ct vss 0.3p
.ends power_stage
