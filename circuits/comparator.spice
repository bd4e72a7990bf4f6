.subckt comparator vddl vss clk tap vref pulse decision
* input pair
xin_tap drain_tap tap tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; area sets the offset
xin_ref drain_ref gate_ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twin of xin_tap
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fast start of evaluation

* regenerative latch
xln_tap out_tap out_ref drain_tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small load on the outputs
xln_ref out_ref out_tap drain_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; twin of xln_tap
xlp_tap out_tap out_ref vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; restores the losing side
xlp_ref out_ref out_tap vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; twin of xlp_tap

* precharge
xpo_tap out_tap clk vddl vddl sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; 25 ns to precharge
xpo_ref out_ref clk vddl vddl sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; 25 ns to precharge
xpd_tap drain_tap clk vddl vddl sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; clears the last decision
xpd_ref drain_ref clk vddl vddl sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; clears the last decision

* output inverters
* the pull-down is twice the pull-up so that the common-mode dip of a close decision never trips them
xpulse_p pulse out_ref vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives 10 fF of phase generator
xpulse_n pulse out_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low trip point
xreset_p reset out_tap vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; twin of xpulse_p, balances the latch
xreset_n reset out_tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twin of xpulse_n

* decision latch
xheld_pa held_mid reset vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stacked pull-up
xheld_pb held held_n held_mid vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stacked pull-up
xheld_na held reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum
xheld_nb held held_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum
xheldn_pa heldn_mid pulse vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stacked pull-up
xheldn_pb held_n held heldn_mid vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; stacked pull-up
xheldn_na held_n pulse vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum
xheldn_nb held_n held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum

* decision driver
xdecision_p decision held_n vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; phase generator and a buf_2
xdecision_n decision held_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced edges

* reference decoupling
xdecap1 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 40 pF in all holds the kick near 0.3 mV
xdecap2 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap3 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap4 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap5 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap6 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap7 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap8 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* tap source replica
* evaluation pulls both gates down by about 100 mV, and the tap recovers far slower than the decoupled
* reference. The reference gate is therefore fed through a copy of the tap's source (string at mid code,
* ladder load, both selector ranks), so that the kick stays common mode. Mirror any change to the
* divider's selector or tap wiring here.
xrep1 vref rep1 vss sky130_fd_pr__res_high_po w=0.69 l=1.3 ; divider unit
xrep2 rep1 rep2 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep3 rep2 rep3 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep4 rep3 rep4 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep5 rep4 rep5 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep6 rep5 rep6 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep7 rep6 rep7 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep8 rep7 rep8 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep9 rep8 rep9 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep10 rep9 rep10 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep11 rep10 rep11 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep12 rep11 rep12 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep13 rep12 rep13 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep14 rep13 rep14 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep15 rep14 rep15 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep16 rep15 rep16 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep17 rep16 rep17 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep18 rep17 rep18 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep19 rep18 rep19 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep20 rep19 rep20 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep21 rep20 rep21 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep22 rep21 rep22 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep23 rep22 rep23 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep24 rep23 rep24 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep25 rep24 rep25 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep26 rep25 rep26 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep27 rep26 rep27 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xrep28 rep27 rep_string vss sky130_fd_pr__res_high_po w=0.69 l=1.3 ; 28 units, the string seen from a mid tap

xrep_ladder rep_string vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; poly load of the trim ladder, which acts as one node within a decision

* replica first rank, one on and seven off
xrsp_on rep_string vss rep_group rep_group sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98 ; as in the divider
xrsn_on rep_string vddl rep_group vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; as in the divider
xrsp_off1 vref vddl rep_group rep_group sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98 ; junction load only
xrsp_off2 vref vddl rep_group rep_group sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
xrsp_off3 vref vddl rep_group rep_group sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
xrsp_off4 vref vddl rep_group rep_group sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
xrsp_off5 vref vddl rep_group rep_group sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
xrsp_off6 vref vddl rep_group rep_group sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
xrsp_off7 vref vddl rep_group rep_group sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
xrsn_off1 vref vss rep_group vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; junction load only
xrsn_off2 vref vss rep_group vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrsn_off3 vref vss rep_group vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrsn_off4 vref vss rep_group vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrsn_off5 vref vss rep_group vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrsn_off6 vref vss rep_group vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrsn_off7 vref vss rep_group vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* replica second rank, one on and three off
xrgp_on rep_group vss gate_ref gate_ref sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98 ; as in the divider
xrgn_on rep_group vddl gate_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; as in the divider
xrgp_off1 vref vddl gate_ref gate_ref sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98 ; junction load only
xrgp_off2 vref vddl gate_ref gate_ref sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
xrgp_off3 vref vddl gate_ref gate_ref sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 as=0.203 ad=0.203 ps=1.98 pd=1.98
xrgn_off1 vref vss gate_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; junction load only
xrgn_off2 vref vss gate_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrgn_off3 vref vss gate_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* estimated wire loads
cw_tap tap vss 3f
cw_gate_ref gate_ref vss 13f ; tap wire of this block, the divider and the top level
cw_rep_group rep_group vss 3f
cw_out_tap out_tap vss 1f
cw_out_ref out_ref vss 1f
cw_pulse pulse vss 3f
cw_decision decision vss 5f
cw_clk clk vss 3f
.ends
