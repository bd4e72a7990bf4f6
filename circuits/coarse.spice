* coarse threshold for the phase-2 drive limit
.subckt coarse vddl vss clk coarse_tap vref low

* Evaluated at the falling clock edge, after phase 1 and just before phase 2, which is the
* output that sets the flying capacitor's excess. Its kick on the string then also falls while
* the main comparator precharges: evaluated with it, it raised the trimmed thresholds by 18 mV.
xclock clk vss vss vddl vddl clock_b sky130_fd_sc_hd__inv_1
xcompare vddl vss clock_b coarse_tap vref decided low comparator
cwire_decided decided vss 2f
.ends coarse
