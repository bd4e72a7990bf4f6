* core: dead time at the switch gates and the phase routes' added delay, pulsing every cycle
.param vdd=3.3 vddl=1.8

.include include/board_supply.spice

* input supply through the board and package, shared by the stage and the drivers as at the
* macro's pin, die vss through its own package leg
vsource vsource 0 {vdd}
xsupply vsource vin vss_die board_supply

* logic supply
vlogic vlogic 0 {vddl}
rlogic vlogic vddl_package 1
llogic vddl_package vddl 1n
vtester vtester 0 {vddl}

* a phase request every cycle, high from the comparator's decision to the falling clock edge
vpulse_drive pulse_drive 0 pulse(0 {vddl} 10.5n 1n 1n 23n 50n)
xbpulse pulse_drive 0 0 vtester vtester pulse sky130_fd_sc_hd__buf_2
xben vtester 0 0 vtester vtester en sky130_fd_sc_hd__buf_2
xbcoarse 0 0 0 vtester vtester coarse sky130_fd_sc_hd__buf_2

* output held near regulation
vout_source vout_source 0 1.35
rout_source vout_source vout 0.5

* the drivers' supply through a sense source, for their charge per pulse
vdrive vin vin_drive 0
bq_drive 0 q_drive i=i(vdrive)
cq_drive q_drive 0 1
xdut vin vin_drive vout vss_die vddl en pulse coarse 0 ready core

.ic v(xdut.ct)=1.35 v(xdut.cb)=0 v(q_drive)=0
.tran 0.1n 240n 0 1n

* switch gates around the fourth request (160.5 to 183.5 ns), at half their swing
.meas tran s3_off when v(xdut.g3)='vdd/2' fall=1 from=150n
.meas tran s4_off when v(xdut.g4)='vdd/2' fall=1 from=150n
.meas tran s1_on when v(xdut.g1)='vdd/2' fall=1 from=150n
.meas tran s2_on when v(xdut.g2)='vdd/2' rise=1 from=150n
.meas tran s1_off when v(xdut.g1)='vdd/2' rise=1 from=175n
.meas tran s2_off when v(xdut.g2)='vdd/2' fall=1 from=175n
.meas tran s3_on when v(xdut.g3)='vdd/2' rise=1 from=175n
.meas tran s4_on when v(xdut.g4)='vdd/2' rise=1 from=175n
.meas tran dead_s3_s1_ns param='1e9*(s1_on-s3_off)'
.meas tran dead_s4_s2_ns param='1e9*(s2_on-s4_off)'
.meas tran dead_s1_s3_ns param='1e9*(s3_on-s1_off)'
.meas tran dead_s2_s4_ns param='1e9*(s4_on-s2_off)'
.meas tran dead_min_ns param='min(min(dead_s3_s1_ns,dead_s4_s2_ns),min(dead_s1_s3_ns,dead_s2_s4_ns))'
.meas tran dead_max_ns param='max(max(dead_s3_s1_ns,dead_s4_s2_ns),max(dead_s1_s3_ns,dead_s2_s4_ns))'

* phase buffers, from their inputs to the channel inputs, both edges
.meas tran ph1_in_fall when v(xdut.xphase.n1_b)='vddl/2' fall=1 from=150n
.meas tran ph1_rise when v(xdut.ph1)='vddl/2' rise=1 from=150n
.meas tran ph1_in_rise when v(xdut.xphase.n1_b)='vddl/2' rise=1 from=175n
.meas tran ph1_fall when v(xdut.ph1)='vddl/2' fall=1 from=175n
.meas tran ph2_in_rise when v(xdut.xphase.n2_b)='vddl/2' rise=1 from=150n
.meas tran ph2_fall when v(xdut.ph2)='vddl/2' fall=1 from=150n
.meas tran ph2_in_fall when v(xdut.xphase.n2_b)='vddl/2' fall=1 from=175n
.meas tran ph2_rise when v(xdut.ph2)='vddl/2' rise=1 from=175n
* drivers' charge from vin over two whole periods, 130 to 230 ns, the same point of the cycle
.meas tran drive_start find v(q_drive) at=130n
.meas tran drive_end find v(q_drive) at=230n
.meas tran driver_charge_pc param='(drive_end-drive_start)/2*1e12'
.meas tran driver_capacitance_pf param='(drive_end-drive_start)/2/vdd*1e12'
.meas tran route_skew_ps param='1e12*max(abs((ph1_rise-ph1_in_fall)-(ph2_rise-ph2_in_fall)),abs((ph1_fall-ph1_in_rise)-(ph2_fall-ph2_in_rise)))'
.end
