* phase_gen: pulse request to phase 1, and the non-overlap at the outputs, with en high and coarse low

.param vdd=3.3 vddl=1.8

* logic supply
vlogic vlogic 0 {vddl}
rlogic vlogic vddl_package 1
llogic vddl_package vddl 1n

* drivers on the tester's rail, 1 ns edges, 20 MHz request
ven_drive en_drive 0 pwl(0 0 10n 0 11n {vddl})
vpulse_drive pulse_drive 0 pulse(0 {vddl} 40n 1n 1n 19n 50n)
xben en_drive 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xbpulse pulse_drive 0 0 vlogic vlogic pulse sky130_fd_sc_hd__buf_2
xbcoarse 0 0 0 vlogic vlogic coarse sky130_fd_sc_hd__buf_2

xdut vddl 0 en pulse coarse ph1 ph2 soft 0 phase_gen

* gate driver inputs, as in its schematic
xin1 ph1 vddl 0 0 vddl vddl in1_b sky130_fd_sc_hd__nand2_2
xin2 ph1 vddl 0 0 vddl vddl in2_b sky130_fd_sc_hd__nand2_2
xin_twin ph1 0 0 0 vddl vddl twin_b sky130_fd_sc_hd__nand2_2
xsoft_inv soft 0 0 vddl vddl soft_b sky130_fd_sc_hd__inv_1
xin3 ph2 soft_b 0 0 vddl vddl in3_b sky130_fd_sc_hd__nand2_2
xin3s ph2 vddl 0 0 vddl vddl in3s_b sky130_fd_sc_hd__nand2_2
xin4 ph2 vddl 0 0 vddl vddl in4_b sky130_fd_sc_hd__nand2_2

* routes up to the driver, estimated
cph1_route ph1 0 20f
cph2_route ph2 0 20f
csoft_route soft 0 20f

* third request, well after enable
.tran 0.02n 200n
.control
run
let half = vlogic[0] / 2
meas tran pulse_rise when v(pulse)=$&half rise=3
meas tran ph2_fall when v(ph2)=$&half fall=1 from=$&pulse_rise
meas tran ph1_rise when v(ph1)=$&half rise=1 from=$&pulse_rise
meas tran ph1_fall when v(ph1)=$&half fall=1 from=$&ph1_rise
meas tran ph2_rise when v(ph2)=$&half rise=1 from=$&ph1_fall
let decision_to_phase1_ns = 1e9 * (ph1_rise - pulse_rise)
let phase2_to_phase1_ns = 1e9 * (ph1_rise - ph2_fall)
let phase1_to_phase2_ns = 1e9 * (ph2_rise - ph1_fall)
print decision_to_phase1_ns phase2_to_phase1_ns phase1_to_phase2_ns
.endc
.end
