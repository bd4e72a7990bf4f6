* no_load: both supplies over one whole skip period, no load current
.include ../circuits/autreg.spice
.include include/board_supply.spice

.param vdd=3.3 vddl=1.8

* input supply through the board and package, die vss through its own package leg
vsource vsource 0 {vdd}
xsupply vsource vin_pin vss_die board_supply

* logic supply
vlogic vlogic 0 {vddl}
rlogic vlogic vddl_package 1
llogic vddl_package vddl 1n

* logic drivers on the tester's own rail, 1 ns edges
vclk_drive clk_drive 0 pulse(0 {vddl} 20n 1n 1n 24n 50n)
vcode_high code_high 0 {vddl}
* en rises after one clock, as the trim logic raises it after a load or a search
ven_drive en_drive 0 pulse(0 {vddl} 60n 1n 1n 1 2)
xbclk clk_drive 0 0 vtester vtester clk sky130_fd_sc_hd__buf_2
xben en_drive 0 0 vtester vtester en sky130_fd_sc_hd__buf_2
xbsel 0 0 0 vtester vtester sel_ref sky130_fd_sc_hd__buf_2
xbt4 code_high 0 0 vtester vtester t4 sky130_fd_sc_hd__buf_2
xbt3 0 0 0 vtester vtester t3 sky130_fd_sc_hd__buf_2
xbt2 0 0 0 vtester vtester t2 sky130_fd_sc_hd__buf_2
xbt1 0 0 0 vtester vtester t1 sky130_fd_sc_hd__buf_2
xbt0 0 0 0 vtester vtester t0 sky130_fd_sc_hd__buf_2
xbdecision decision 0 0 vtester vtester decision_seen sky130_fd_sc_hd__buf_2
vtester vtester 0 {vddl}

* reference and trim input
vreference reference 0 0.9
rreference reference vref 10k
vtrim trim_source 0 1.35
rtrim trim_source trim_ref 100

xdut vin vout vss_die vddl clk en vref trim_ref sel_ref t4 t3 t2 t1 t0 decision ready autreg

* start just under the code-16 threshold, so the first clock pulses and the skip period follows;
* 18 us holds the skip period (14.2 us at tt in the whole sign-off run of commit 2da81fb, 13.6 us
* with en raised after a clock) with a quarter to spare; the bench fails when a second pulse is
* missing
.ic v(vout)=1.345 v(xdut.xcore.ct)=1.345 v(xdut.xcore.cb)=0

* energy at the die's pins, integrated by the simulator's own method, since the trapezoid rule on
* saved current spikes is biased under the damped integration
vinput vin_pin vin 0
be_input 0 e_input i=(v(vin)-v(vss_die))*i(vinput)
ce_input e_input 0 1
be_logic 0 e_logic i=(v(vddl)-v(vss_die))*i(llogic)
ce_logic e_logic 0 1
.ic v(e_input)=0 v(e_logic)=0

.tran 0.2n 18u 0 5n
.control
run
meas tran first_pulse when v(xdut.xcore.g2)=1.65 rise=1
meas tran second_pulse when v(xdut.xcore.g2)=1.65 rise=2
let period = second_pulse - first_pulse
meas tran input_start find v(e_input) at=$&first_pulse
meas tran input_end find v(e_input) at=$&second_pulse
meas tran logic_start find v(e_logic) at=$&first_pulse
meas tran logic_end find v(e_logic) at=$&second_pulse
let power_uw = 1e6 * (input_end - input_start + logic_end - logic_start) / period
let skip_period_us = 1e6 * period
print power_uw skip_period_us
.endc
.end
