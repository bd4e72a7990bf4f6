* core: phase generator, gate driver and power stage, drawn as one cell with their routes
* The drivers take their supply on a pin of their own, joined to vin at the macro's pin, so
* that the drivers' charge can be measured apart from the power stage's.
.include power_stage.spice
.include gate_driver.spice
.include phase_gen.spice

.subckt core vin vdrive vout vss vddl en pulse coarse sel_ref ready
xphase vddl vss en pulse coarse ph1 ph2 soft sel_ref phase_gen
xdriver vdrive vddl vss ph1 ph2 soft g1 g2 g3 g3s g4 ready gate_driver
xpower vin vout vss g1 g2 g3 g3s g4 ct cb power_stage
.ends core
