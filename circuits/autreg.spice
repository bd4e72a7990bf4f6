* autreg top level: connects the blocks only
.subckt autreg vin vout vss vddl clk en vref trim_ref sel_ref t4 t3 t2 t1 t0 decision

xdivider vddl vss vout trim_ref sel_ref t4 t3 t2 t1 t0 tap divider
xcomparator vddl vss clk tap vref pulse decision comparator
xphase vddl vss clk en pulse decision ph1 ph2 soft phase_gen
xdriver vin vddl vss ph1 ph2 soft g1 g2 g3 g3s g4 gate_driver
xpower vin vout vss g1 g2 g3 g3s g4 power_stage
xcout vout vss output_cap

* estimated wire loads between blocks
cwire_tap tap vss 5f
cwire_pulse pulse vss 5f
cwire_ph1 ph1 vss 10f
cwire_ph2 ph2 vss 10f
cwire_g1 g1 vss 40f
cwire_g2 g2 vss 40f
cwire_g3 g3 vss 40f
cwire_g3s g3s vss 20f
cwire_g4 g4 vss 40f
.ends autreg
