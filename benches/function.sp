* function: whole converter at code 16 and 0.5 mA, from enable near regulation
.include ../circuits/autreg.spice
.include include/board_supply.spice

.param vdd=3.3 vddl=1.8

* input supply through the board and package, die vss through its own package leg
vsource vsource 0 {vdd}
xsupply vsource vin vss_die board_supply

* logic supply
vlogic vlogic 0 {vddl}
rlogic vlogic vddl_package 1
llogic vddl_package vddl 1n

* logic drivers on the tester's own rail, 1 ns edges
vclk_drive clk_drive 0 pulse(0 {vddl} 0 1n 1n 24n 50n)
ven_drive en_drive 0 pulse(0 {vddl} 60n 1n 1n 1 2)
vcode_high code_high 0 {vddl}
xbclk clk_drive 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2
xben en_drive 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xbsel 0 0 0 vlogic vlogic sel_ref sky130_fd_sc_hd__buf_2
xbt4 code_high 0 0 vlogic vlogic t4 sky130_fd_sc_hd__buf_2
xbt3 0 0 0 vlogic vlogic t3 sky130_fd_sc_hd__buf_2
xbt2 0 0 0 vlogic vlogic t2 sky130_fd_sc_hd__buf_2
xbt1 0 0 0 vlogic vlogic t1 sky130_fd_sc_hd__buf_2
xbt0 0 0 0 vlogic vlogic t0 sky130_fd_sc_hd__buf_2
xbdecision decision 0 0 vlogic vlogic decision_seen sky130_fd_sc_hd__buf_2

* reference and trim input
vreference reference 0 0.9
rreference reference vref 10k
vtrim trim_source 0 1.35
rtrim trim_source trim_ref 100

* load: 0.5 mA with a 10 ns edge after enable
iload vout vss_die pulse(0 0.5m 80n 10n 10n 1 2)

xdut vin vout vss_die vddl clk en vref trim_ref sel_ref t4 t3 t2 t1 t0 decision ready autreg

* start near regulation with the flying capacitor across the output, so that the stage must
* carry the load from the first clocks on
.ic v(vout)=1.36 v(xdut.xcore.ct)=1.36 v(xdut.xcore.cb)=0

.tran 0.1n 1.6u 0 2n
.control
run
let vout_die = v(vout) - v(vss_die)
meas tran valley_v min vout_die from=0.8u to=1.6u
meas tran peak_v max vout_die from=0.8u to=1.6u
.endc
.end
