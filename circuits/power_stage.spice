* power stage: s1..s4 and the flying capacitor
.subckt power_stage vin vout vss g1 g2 g3 g3s g4 ct cb

* phase 1, c_fly in series between vin and vout
* 91 ohm per 100 um at ss_hot with 3.0 V of gate drive; 330 um keeps s1 plus s2 near 55 ohm
xs1 ct g1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=95.7 as=95.7 pd=660.6 ps=660.6
* source at vout, so only vin - vout of drive and 1.35 V of body bias: 86 ohm per 100 um at ss_hot
xs2 cb g2 vout vss sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 nf=32 ad=92.8 as=92.8 pd=640.6 ps=640.6

* phase 2, c_fly across vout
* s3 and its soft segment make 220 um, about 39 ohm at ss_hot; phase 2 lasts longer than phase 1
xs3 ct g3 vout vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=320.6 ps=320.6
* the only part of s3 on while the output is below the coarse threshold; 60 um still carries 1 mA
* to 1.34 V at ss_hot and 3.0 V, and from vout = 0 at ff_cold and 3.6 V it saturates near 20 mA
xs3s ct g3s vout vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=120.6 ps=120.6
* full drive and no body bias, 12 ohm at ss_hot; the s4 share of the phase-2 loop sets how far
* cb falls below vss when c_fly is put across vout, so s4 is made wider than s3
xs4 cb g4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=480.6 ps=480.6

* flying capacitor, 81 units of 30 by 30 um (the largest the PDK draws), top plate on ct
xc01 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc02 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc03 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc04 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc05 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc06 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc07 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc08 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc09 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc17 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc19 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc21 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc23 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc24 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc25 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc26 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc27 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc28 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc29 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc30 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc31 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc32 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc33 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc34 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc35 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc36 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc37 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc38 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc39 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc40 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc41 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc42 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc43 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc44 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc45 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc46 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc47 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc48 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc49 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc50 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc51 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc52 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc53 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc54 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc55 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc56 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc57 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc58 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc59 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc60 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc61 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc62 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc63 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc64 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc65 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc66 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc67 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc68 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc69 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc70 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc71 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc72 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc73 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc74 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc75 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc76 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc77 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc78 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc79 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc80 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc81 ct cb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends power_stage
