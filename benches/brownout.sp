* brownout: vddl down to 0 and back with en high and a request every cycle, then vin down to 0.9 V and back
.param vdd=3.3 vddl=1.8
.include include/board_supply.spice

* input supply through the board and package, die vss through its own package leg, and the die's
* vin decoupling as in the macro
vsource vsource 0 pwl(0 {vdd} 3.8u {vdd} 4.4u 0.9 4.6u 0.9 5.2u {vdd})
xsupply vsource vin vss board_supply
xdecap vin vss vin_decap

* Logic supply, ramped at 0.3 V/us through the trip windows (1.6 to 1.2 V down, 1.3 to 1.65 V
* up) and faster outside them. The detector lags a ramp by its node capacitance over its
* sub-microamp current: on the extracted core at ss_cold and 3.0 V it tripped 92 mV under its
* static point at 1 V/us and 45 mV under it at 0.3 V/us.
vlogic vlogic 0 pwl(0 {vddl} 0.2u {vddl} 0.3u 1.6 1.63u 1.2 1.83u 0 2.0u 0 2.2u 1.3 3.37u 1.65 3.45u {vddl})
rlogic vlogic vddl_package 1
llogic vddl_package vddl 1n
vtester vtester 0 {vddl}

* a phase request every cycle, high from the comparator's decision to the falling clock edge
vpulse_drive pulse_drive 0 pulse(0 {vddl} 10.5n 1n 1n 23n 50n)
xbpulse pulse_drive 0 0 vtester vtester pulse sky130_fd_sc_hd__buf_2
xben vtester 0 0 vtester vtester en sky130_fd_sc_hd__buf_2
xbsel 0 0 0 vtester vtester sel_ref sky130_fd_sc_hd__buf_2

* coarse decision from the output against the die's vss at 1.20 V, near the trim bench's coarse
* threshold at tt, so that the restart after a brownout runs the phase-2 limit as the coarse
* comparator would
bcoarse_drive coarse_drive 0 v='{vddl} * 0.5 * (1 - tanh((v(vout) - v(vss) - 1.20) / 0.005))'
xbcoarse coarse_drive 0 0 vtester vtester coarse sky130_fd_sc_hd__buf_2

* output capacitor and 1 mA load on the die's ground
xcout vout vss output_cap
iload vout vss 1m

* stage pins through sense sources, drivers straight from the die's vin
vsense_vin vin vin_stage 0
vsense_vout vout vout_stage 0
xdut vin_stage vin vout_stage vss vddl en pulse coarse sel_ref ready core

* Switch on-state from the gate-source voltage, the source taken as the lower terminal of an
* nfet and the higher of a pfet, so that a reversed switch still counts. 0.7 V lies under the
* threshold of both thick-oxide devices at every corner (0.1 uA a square at 0.755 V for the
* nfet and 0.929 V for the pfet at ss_hot, the lowest), so a switch counted off is off.
.param von=0.7 vslope=0.02
bon1 on1 0 v='0.5 * (1 + tanh((max(v(vin), v(xdut.ct)) - v(xdut.g1) - von) / vslope))'
bon3 on3 0 v='0.5 * (1 + tanh((max(v(xdut.g3), v(xdut.g3s)) - min(v(xdut.ct), v(vout)) - von) / vslope))'
bon2 on2 0 v='0.5 * (1 + tanh((v(xdut.g2) - min(v(xdut.cb), v(vout)) - von) / vslope))'
bon4 on4 0 v='0.5 * (1 + tanh((v(xdut.g4) - v(vss) - von) / vslope))'

* Overlap charge, integrated in the simulation. S1 carries exactly the stage's vin current, and S4
* the stage's vin and vout currents together, so each pair is read on its own path while both of
* its gates are on. Either direction counts.
bq13 0 q13 i='v(on1) * v(on3) * abs(i(vsense_vin))'
cq13 q13 0 1
bq24 0 q24 i='v(on2) * v(on4) * abs(i(vsense_vin) + i(vsense_vout))'
cq24 q24 0 1

* ready against half of vddl; the 50 mV offset keeps the crossing off the noise near 0 V
bready_margin ready_margin 0 v='v(ready) - 0.5 * v(vddl) - 0.05'

.ic v(vout)=1.35 v(xdut.ct)=1.35 v(xdut.cb)=0 v(q13)=0 v(q24)=0
.tran 0.2n 5.6u 0 2n

.meas tran q13_end find v(q13) at=5.6u
.meas tran q24_end find v(q24) at=5.6u
.meas tran overlap_13_pc param='q13_end * 1e12'
.meas tran overlap_24_pc param='q24_end * 1e12'

* hold-off trip points, where ready crosses half of vddl on the way down and up
.meas tran trip_falling_v find v(vddl) when v(ready_margin)=0 fall=1 from=0.2u to=2.0u
.meas tran trip_rising_v find v(vddl) when v(ready_margin)=0 rise=last from=2.0u to=3.8u
.end
