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
* Ripple counter, 64 clocks after en. Its clock is gated off once soft start ends, so it
* draws nothing while the converter skips.
xcount_clk clk soft en vss vss vddl vddl count_clk sky130_fd_sc_hd__and3_1
xcount0 count_clk q0_b en vss vss vddl vddl q0 q0_b sky130_fd_sc_hd__dfrbp_1
xcount1 q0_b q1_b en vss vss vddl vddl q1 q1_b sky130_fd_sc_hd__dfrbp_1
xcount2 q1_b q2_b en vss vss vddl vddl q2 q2_b sky130_fd_sc_hd__dfrbp_1
xcount3 q2_b q3_b en vss vss vddl vddl q3 q3_b sky130_fd_sc_hd__dfrbp_1
xcount4 q3_b q4_b en vss vss vddl vddl q4 q4_b sky130_fd_sc_hd__dfrbp_1
xcount5 q4_b q5_b en vss vss vddl vddl q5 q5_b sky130_fd_sc_hd__dfrbp_1
* the last stage only sets, because the count stops as soon as it does
xcount6 q5_b vddl en vss vss vddl vddl timeout timeout_b sky130_fd_sc_hd__dfrbp_1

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
