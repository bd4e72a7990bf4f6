* phase generator: gated phase request, non-overlapping phases, phase-2 drive limit
.subckt phase_gen vddl vss en pulse coarse ph1 ph2 soft sel_ref

* inputs
xpulse_inv pulse vss vss vddl vddl pulse_b sky130_fd_sc_hd__inv_1
xen_inv en vss vss vddl vddl en_b sky130_fd_sc_hd__inv_1
* phase 1 also blocked while the divider reads trim_ref; on the static en side, off the pulse path
xblock1 sel_ref en vss vss vddl vddl block1 sky130_fd_sc_hd__nand2b_1

* non-overlap
* Pulse goes straight into the phase 2 gate, because ph2 falling starts every pulse and
* sets the delay from decision to phase 1.
xgate1 pulse_b late2 block1 vss vss vddl vddl n1 sky130_fd_sc_hd__nor3_1
xgate2 late1 en_b pulse vss vss vddl vddl n2 sky130_fd_sc_hd__nor3_1

* phase buffers
* inv_2 at the output for three channel inputs each, the delay line and the route
xbuf1a n1 vss vss vddl vddl n1_b sky130_fd_sc_hd__inv_1
xbuf1b n1_b vss vss vddl vddl ph1 sky130_fd_sc_hd__inv_2
xbuf2a n2 vss vss vddl vddl n2_b sky130_fd_sc_hd__inv_1
xbuf2b n2_b vss vss vddl vddl ph2 sky130_fd_sc_hd__inv_2

* non-overlap delays
* About 1.1 ns at ff_cold and 1.6 ns at ss_hot. Together with the thick-oxide drivers this
* gives 1.1 to 2.2 ns of dead time at the switch gates, so change it only with the drivers.
xdelay1a ph1 vss vss vddl vddl d1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay1b d1 vss vss vddl vddl late1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2a ph2 vss vss vddl vddl d2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2b d2 vss vss vddl vddl late2 sky130_fd_sc_hd__dlygate4sd3_1

* phase-2 drive limit
* The coarse comparator's latched decision is high while the output is below the coarse
* threshold, from enable and after every event that pulls the output down. Soft then holds
* the main s3 off, so that a flying capacitor charged far above vout can't pull cb under
* -0.3 V through s4. The coarse comparator decides at the falling clock edge, just before phase 2 starts.
xsoft_a coarse vss vss vddl vddl soft_b sky130_fd_sc_hd__inv_1
xsoft_b soft_b vss vss vddl vddl soft sky130_fd_sc_hd__inv_2
.ends phase_gen
