* gate driver: level shifters and tapered drivers on vin
.subckt gate_driver vin vddl vss ph1 ph2 soft g1 g2 g3 g3s g4 ready

* vddl detector
* A ratio of thick-oxide devices like the level shifters': pull-down from vddl against pfets
* fully on from vin. It holds every switch off from about 1.40 V of vddl (ss_cold, 3.0 V), where
* the shifters still keep their dead times down to 1.30 V, and tracks them with vin and process.
* pull-up, 40 um of channel in series, under 1.4 uA from vin
xdetect_p1 detect vss detect_a vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=14 ad=0.12 as=0.12 pd=1.4 ps=1.4
xdetect_p2 detect_a vss detect_p vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.4 ps=1.4
xdetect_p3 detect_p vss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
* pull-down, length sets the trip
xdetect_n1 detect vddl detect_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
xdetect_n2 detect_n vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4

* hysteresis
* While held, the switch shorts the 6 um segment, so release needs about 55 mV more vddl. A
* short switch keeps its gate kick off the slow detector nodes; a long one made the hold
* oscillate at the trip.
xhyst_switch detect_a detect_b detect_p vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* power-on assist
* The detector node charges through its 40 um chain, which lags a vin ramp of 1 V/us by about
* a volt while vddl is missing; with hold low the cross-coupled shifters came up with every
* switch on. The pfet in a well of its own, gate on vin and accumulated, couples por up to
* about 0.9 of vin while vddl is missing, and por pulls detect_b low, so hold follows vin.
* 16 um2 of gate, about 45 fF, several times por's own load
xpor_cap por vin por por sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vddl above this nfet's threshold keeps por at vss, so the assist acts only while vddl is
* missing and vin edges do not reach detect_b in operation; weak, as it only holds a quiet node
xpor_clear por vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* twice the hold buffer's 1 um pfet, which pulls detect_b up while detect still lags
xpor_hold detect_b por vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* hold buffer
* minimum, it only squares up the slow detector node
xhold_ap detect_b detect vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xhold_an detect_b detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
* drives the five hold gates, 10 um in all
xhold_bp hold detect_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xhold_bn hold detect_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ready onto vddl
* Thick-oxide nfets take the vin-level signals: one passes vddl while detect_b is high, one pulls
* down while held. The long one keeps the buffer input low when vin is missing.
xready_pass ready_in detect_b vddl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xready_hold ready_in hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xready_bleed ready_in vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xready_buf ready_in vss vss vddl vddl ready sky130_fd_sc_hd__buf_2

* decoupling
* Thick-oxide MOS capacitor, about 2.4 pF, over four times the largest gate that one edge charges
* from vin (g2, 0.58 pF), so that the edge current comes from beside the drivers, not through
* the supply bus. It fills the free corner left of the drivers' rails.
xdecap vss vin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=4 ad=58 as=58 pd=400.6 ps=400.6

* channel inputs on vddl
* every channel has the same nand and inverter, so the phase paths see the same delay
xsoft_inv soft vss vss vddl vddl soft_b sky130_fd_sc_hd__inv_1
xin1 ph1 vddl vss vss vddl vddl in1_b sky130_fd_sc_hd__nand2_2
xin2 ph1 vddl vss vss vddl vddl in2_b sky130_fd_sc_hd__nand2_2
xin3 ph2 soft_b vss vss vddl vddl in3_b sky130_fd_sc_hd__nand2_2
xin3s ph2 vddl vss vss vddl vddl in3s_b sky130_fd_sc_hd__nand2_2
xin4 ph2 vddl vss vss vddl vddl in4_b sky130_fd_sc_hd__nand2_2
* load twin on ph1, so that ph1 and ph2 each drive three nand2 inputs
xin_twin ph1 vss vss vss vddl vddl twin_b sky130_fd_sc_hd__nand2_2
xin1_inv in1_b vss vss vddl vddl in1 sky130_fd_sc_hd__inv_2
xin2_inv in2_b vss vss vddl vddl in2 sky130_fd_sc_hd__inv_2
xin3_inv in3_b vss vss vddl vddl in3 sky130_fd_sc_hd__inv_2
xin3s_inv in3s_b vss vss vddl vddl in3s sky130_fd_sc_hd__inv_2
xin4_inv in4_b vss vss vddl vddl in4 sky130_fd_sc_hd__inv_2

* level shifters
* 8 um pull-downs against 2 um cross-coupled pfets, so that 1.71 V of input wins at ss_cold;
* 2 um hold pull-downs outweigh a pfet holding the wrong state. The drivers take ls_b,
* whose falling edge is the fast one, so every switch turns off on the fast edge.
xls1_na ls1 in1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xls1_nb ls1_b in1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xls1_pa ls1 ls1_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xls1_pb ls1_b ls1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xls1_hold ls1_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

xls2_na ls2 in2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xls2_nb ls2_b in2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xls2_pa ls2 ls2_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xls2_pb ls2_b ls2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xls2_hold ls2_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

xls3_na ls3 in3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xls3_nb ls3_b in3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xls3_pa ls3 ls3_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xls3_pb ls3_b ls3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xls3_hold ls3_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

xls3s_na ls3s in3s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xls3s_nb ls3s_b in3s_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xls3s_pa ls3s ls3s_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xls3s_pb ls3s_b ls3s vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xls3s_hold ls3s_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

xls4_na ls4 in4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xls4_nb ls4_b in4_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xls4_pa ls4 ls4_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xls4_pb ls4_b ls4 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xls4_hold ls4_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* g1 driver
* Three stages, so that s1 turns off on the fast shifter edge. The 52 um pfet turns s1 off
* quickly; the 13 um nfet turns it on after s2, because s1 first pulls ct and cb down
* through its own gate overlap while cb still floats.
xd1a_p d1a ls1_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1a_n d1a ls1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1b_p d1b d1a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd1b_n d1b d1a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd1c_p g1 d1b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=52 l=0.5 ad=15.1 as=15.1 pd=104.6 ps=104.6
xd1c_n g1 d1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58

* g2 driver
* 40 um pfet so that s2 turns on ahead of s1 and holds cb at vout; 30 um nfet for a fast turn-off
xd2a_p d2a ls2_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2a_n d2a ls2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2b_p g2 d2a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd2b_n g2 d2a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* g3 driver
* 17 um nfet so that s3 is off before s4 lets go of cb; 17 um pfet turns s3 on after s4
xd3a_p d3a ls3_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3a_n d3a ls3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3b_p g3 d3a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
xd3b_n g3 d3a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58

* g3s driver
* sized for the 60 um segment, about a quarter of the s3 channel
xd3sa_p d3sa ls3s_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3sa_n d3sa ls3s_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3sb_p g3s d3sa vin vin sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xd3sb_n g3s d3sa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* g4 driver
* Cb floats whenever s4 is off, and the gate edges of s1 and s3 couple into it. The 38 um
* pfet turns s4 on before s3 and the 19 um nfet turns it off after s3.
xd4a_p d4a ls4_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd4a_n d4a ls4_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd4b_p g4 d4a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=38 l=0.5 ad=11 as=11 pd=76.58 ps=76.58
xd4b_n g4 d4a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19 l=0.5 ad=5.51 as=5.51 pd=38.58 ps=38.58

.ends gate_driver
