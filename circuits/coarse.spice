* coarse threshold for the phase-2 drive limit
.subckt coarse vddl vss clk coarse_tap vref low

* evaluation clock
* The comparator decides at the falling clock edge, after phase 1 and just before phase 2, on
* the output that sets the flying capacitor's excess. Its precharge is held off until about
* 2 ns after the rising edge: a precharge kick on the string at the rising edge moved the main
* comparator's trimmed thresholds by 26 mV, an evaluation at the rising edge by 18 mV.
xclock clk vss vss vddl vddl clock_b sky130_fd_sc_hd__inv_1
xlate clock_b vss vss vddl vddl clock_late sky130_fd_sc_hd__dlygate4sd3_1
xeval clock_b clock_late vss vss vddl vddl clock_eval sky130_fd_sc_hd__or2_1

xcompare vddl vss clock_eval coarse_tap vref decided low comparator
cwire_decided decided vss 2f
.ends coarse
