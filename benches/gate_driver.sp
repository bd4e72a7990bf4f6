* gate_driver: charge drawn from vin per pulse, every switch of the power stage as a load
.include ../circuits/power_stage.spice

.param vdd=3.3 vddl=1.8

* input supply, board and package
vsource vsource 0 {vdd}
cboard vsource board_esr 1u
rboard_esr board_esr 0 10m
rpackage vsource vin_package 0.1
lpackage vin_package vin 2n
vsense vin vin_driver 0

* logic supply
vlogic vlogic 0 {vddl}
rlogic vlogic vddl_package 1
llogic vddl_package vddl 1n

* non-overlapping phases, 50 ns period, 1.5 ns between one phase's fall and the other's rise
vph1_drive ph1_drive 0 pulse(0 {vddl} 2n 1n 1n 19n 50n)
vph2_drive ph2_drive 0 pulse(0 {vddl} 24.5n 1n 1n 24n 50n)
xbph1 ph1_drive 0 0 vlogic vlogic ph1 sky130_fd_sc_hd__buf_2
xbph2 ph2_drive 0 0 vlogic vlogic ph2 sky130_fd_sc_hd__buf_2
xbsoft 0 0 0 vlogic vlogic soft sky130_fd_sc_hd__buf_2

* switches as loads, on their own supply, vout held
vstage vin_stage 0 {vdd}
vout vout 0 1.35
xstage vin_stage vout 0 g1 g2 g3 g3s g4 ct cb power_stage

xdut vin_driver vddl 0 ph1 ph2 soft g1 g2 g3 g3s g4 ready gate_driver

* charge from the driver's vin pin, integrated in the simulation: v(q) is the charge in
* coulombs. Integrating the sampled current afterwards reads several percent off at xmu=0.3.
bq 0 q i=i(vsense)
cq q 0 1
rq q 0 1e12
.ic v(q)=0

.save v(q)
.tran 0.05n 420n 0 0.5n

* four whole periods from 215 ns, mid phase 1 and after the start-up of the flying capacitor
.meas tran q_start find v(q) at=215n
.meas tran q_end find v(q) at=415n
.meas tran charge_pc param='(q_end - q_start) / 4 * 1e12'
.meas tran switched_capacitance_pf param='(q_end - q_start) / 4 / vdd * 1e12'
.end
