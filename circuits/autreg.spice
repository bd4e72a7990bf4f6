* autreg top level: connects the blocks only
.subckt autreg vin vout vss vddl clk en vref trim_ref sel_ref t4 t3 t2 t1 t0 decision ready

xdivider vddl vss vin vout trim_ref sel_ref t4 t3 t2 t1 t0 tap coarse_tap divider
xcomparator vddl vss clk tap vref pulse decision comparator
xcoarse vddl vss clk coarse_tap vref coarse coarse
xcore vin vin vout vss vddl en pulse coarse sel_ref ready core
xcout vout vss output_cap
xdecap vin vss vin_decap

* estimated wire loads between blocks
cwire_tap tap vss 5f
cwire_coarse_tap coarse_tap vss 5f
cwire_pulse pulse vss 5f
cwire_coarse coarse vss 5f
.ends autreg
