* phase generator: gated phase request, non-overlapping phases, soft start
.subckt phase_gen vddl vss clk en pulse decision ph1 ph2 soft

* inputs
xpulse_inv pulse vss vss vddl vddl pulse_b sky130_fd_sc_hd__inv_1
xen_inv en vss vss vddl vddl en_b sky130_fd_sc_hd__inv_1

* non-overlap
* Pulse goes straight into the phase 2 gate, because ph2 falling starts every pulse and
* sets the delay from decision to phase 1.
xgate1 pulse_b late2 en_b vss vss vddl vddl n1 sky130_fd_sc_hd__nor3_1
xgate2 late1 en_b pulse vss vss vddl vddl n2 sky130_fd_sc_hd__nor3_1

* phase buffers
* inv_2 at the output for the five channel inputs, the delay line and the wire
xbuf1a n1 vss vss vddl vddl n1_b sky130_fd_sc_hd__inv_1
xbuf1b n1_b vss vss vddl vddl ph1 sky130_fd_sc_hd__inv_2
xbuf2a n2 vss vss vddl vddl n2_b sky130_fd_sc_hd__inv_1
xbuf2b n2_b vss vss vddl vddl ph2 sky130_fd_sc_hd__inv_2

* non-overlap delays
* About 1.1 ns at ff_cold and 1.6 ns at ss_hot. Together with the thick-oxide drivers this
* gives 1.1 to 2.2 ns of dead time at the switch gates, so change it only with the drivers.
xdelay1a ph1 vss vss vddl vddl d1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay1b d1 vss vss vddl vddl d1_late sky130_fd_sc_hd__dlygate4sd3_1
xdelay1c d1_late vss vss vddl vddl d1_last sky130_fd_sc_hd__dlygate4sd1_1
xdelay1d d1_last vss vss vddl vddl late1 sky130_fd_sc_hd__dlygate4sd1_1
xdelay2a ph2 vss vss vddl vddl d2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2b d2 vss vss vddl vddl d2_late sky130_fd_sc_hd__dlygate4sd3_1
xdelay2c d2_late vss vss vddl vddl d2_last sky130_fd_sc_hd__dlygate4sd1_1
xdelay2d d2_last vss vss vddl vddl late2 sky130_fd_sc_hd__dlygate4sd1_1

* soft-start timeout
* Down counter of true single-phase stages, 64 clocks after en. Every stage starts at 1 and
* toggles on the rising edge of the stage before, so the last one falls at the 64th edge.
* The stages hold their state on gate charge for up to 1.6 us, so the counter is held in
* reset, all nodes driven, whenever it is not counting.
xcount_reset en soft vss vss vddl vddl count_reset sky130_fd_sc_hd__nand2_1
xcount_clk clk count_reset vss vss vddl vddl count_clk sky130_fd_sc_hd__or2_1

* stage 0
* 0.84 um pfets for the series pair and the output edge, minimum elsewhere
xcount0_sense_pd sense0_top count0 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount0_sense_pc sense0 count_clk sense0_top vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount0_sense_n sense0 count0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount0_eval_p eval0 count_clk vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount0_eval_n eval0 sense0 eval0_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount0_eval_nc eval0_foot count_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset nfet outweighs the minimum precharge pfet while the stage before resets
xcount0_reset eval0 count_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount0_out_p count0 eval0 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount0_out_n count0 eval0 count0_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount0_out_nc count0_foot count_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 1
xcount1_sense_pd sense1_top count1 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount1_sense_pc sense1 count0 sense1_top vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount1_sense_n sense1 count1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount1_eval_p eval1 count0 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount1_eval_n eval1 sense1 eval1_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount1_eval_nc eval1_foot count0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount1_reset eval1 count_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount1_out_p count1 eval1 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount1_out_n count1 eval1 count1_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount1_out_nc count1_foot count0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 2
xcount2_sense_pd sense2_top count2 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount2_sense_pc sense2 count1 sense2_top vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount2_sense_n sense2 count2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount2_eval_p eval2 count1 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount2_eval_n eval2 sense2 eval2_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount2_eval_nc eval2_foot count1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount2_reset eval2 count_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount2_out_p count2 eval2 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount2_out_n count2 eval2 count2_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount2_out_nc count2_foot count1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 3
xcount3_sense_pd sense3_top count3 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount3_sense_pc sense3 count2 sense3_top vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount3_sense_n sense3 count3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount3_eval_p eval3 count2 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount3_eval_n eval3 sense3 eval3_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount3_eval_nc eval3_foot count2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount3_reset eval3 count_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount3_out_p count3 eval3 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount3_out_n count3 eval3 count3_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount3_out_nc count3_foot count2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 4
xcount4_sense_pd sense4_top count4 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount4_sense_pc sense4 count3 sense4_top vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount4_sense_n sense4 count4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount4_eval_p eval4 count3 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount4_eval_n eval4 sense4 eval4_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount4_eval_nc eval4_foot count3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount4_reset eval4 count_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount4_out_p count4 eval4 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount4_out_n count4 eval4 count4_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount4_out_nc count4_foot count3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 5
xcount5_sense_pd sense5_top count5 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount5_sense_pc sense5 count4 sense5_top vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount5_sense_n sense5 count5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount5_eval_p eval5 count4 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount5_eval_n eval5 sense5 eval5_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount5_eval_nc eval5_foot count4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount5_reset eval5 count_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount5_out_p count5 eval5 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount5_out_n count5 eval5 count5_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount5_out_nc count5_foot count4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* last stage
* it only has to fall once, so the sampling half is left out
xcount6_eval_p eval6 count5 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount6_reset eval6 count_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount6_out_p timeout_b eval6 vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcount6_out_n timeout_b eval6 count6_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcount6_out_nc count6_foot count5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* soft-start release
* Sampled at the falling clock edge, when decision is settled: a skipped cycle or the
* timeout sets release, which holds until en falls.
xrelease_d decision timeout_b soft vss vss vddl vddl release_d sky130_fd_sc_hd__nand3_1
xrelease clk release_d en vss vss vddl vddl release sky130_fd_sc_hd__dfrtn_1
xsoft release vss vss vddl vddl soft sky130_fd_sc_hd__inv_2

* estimated wire loads
cwire_ph1 ph1 vss 20f
cwire_ph2 ph2 vss 20f
cwire_soft soft vss 15f
cwire_clk clk vss 10f
.ends phase_gen
