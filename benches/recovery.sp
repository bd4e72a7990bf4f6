* recovery: clock stop, overload and en low, each pulling the output far down, from regulation at 1 mA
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
vtester vtester 0 {vddl}

* clock held low from 0.3 to 1.15 us, as a clock gate stops it
vclk_drive clk_drive 0 pulse(0 {vddl} 10n 1n 1n 24n 50n)
vclk_gate clk_gate 0 pwl(0 1 0.3u 1 0.301u 0 1.15u 0 1.151u 1)
bclk clk_gated 0 v=v(clk_drive)*v(clk_gate)
xbclk clk_gated 0 0 vtester vtester clk sky130_fd_sc_hd__buf_2

* en low from 3.3 to 4.3 us
ven_drive en_drive 0 pwl(0 {vddl} 3.3u {vddl} 3.301u 0 4.3u 0 4.301u {vddl})
xben en_drive 0 0 vtester vtester en sky130_fd_sc_hd__buf_2

* code 16, no trim
vcode_high code_high 0 {vddl}
xbsel 0 0 0 vtester vtester sel_ref sky130_fd_sc_hd__buf_2
xbt4 code_high 0 0 vtester vtester t4 sky130_fd_sc_hd__buf_2
xbt3 0 0 0 vtester vtester t3 sky130_fd_sc_hd__buf_2
xbt2 0 0 0 vtester vtester t2 sky130_fd_sc_hd__buf_2
xbt1 0 0 0 vtester vtester t1 sky130_fd_sc_hd__buf_2
xbt0 0 0 0 vtester vtester t0 sky130_fd_sc_hd__buf_2

* reference and trim input
vreference reference 0 0.9
rreference reference vref 10k
vtrim trim_source 0 1.35
rtrim trim_source trim_ref 100

* 1 mA, with 14 mA for 0.15 us from 2.0 us, far beyond what the stage delivers at any corner
* (12 mA pulled the output only 242 mV down at ss_cold and 3.6 V)
iload vout vss_die pwl(0 1m 2u 1m 2.01u 14m 2.15u 14m 2.16u 1m)

xdut vin vout vss_die vddl clk en vref trim_ref sel_ref t4 t3 t2 t1 t0 decision ready autreg

* start in regulation, flying capacitor across the output
.ic v(vout)=1.36 v(xdut.xcore.ct)=1.36 v(xdut.xcore.cb)=0

.tran 0.2n 5.3u 0 2n
.control
run
let vout_die = v(vout) - v(vss_die)
let cb_die = v(xdut.xcore.cb) - v(vss_die)

* lowest cb over every event and its recovery
meas tran cb_min_v min cb_die from=0.2u to=5.3u

* drop of each event below the valley before it
meas tran valley_before min vout_die from=0.1u to=0.3u
meas tran low_stop min vout_die from=0.3u to=1.9u
meas tran low_overload min vout_die from=2.0u to=3.2u
meas tran low_enable min vout_die from=3.3u to=5.3u
let drop_stop_mv = 1e3 * (valley_before - low_stop)
let drop_overload_mv = 1e3 * (valley_before - low_overload)
let drop_enable_mv = 1e3 * (valley_before - low_enable)
let drop_min_mv = min(min(drop_stop_mv, drop_overload_mv), drop_enable_mv)

* time from each event's end until the output last rises through 1.32 V, and the lowest
* output after that
meas tran back_stop when vout_die=1.32 rise=last from=1.15u to=1.9u
meas tran back_overload when vout_die=1.32 rise=last from=2.15u to=3.2u
meas tran back_enable when vout_die=1.32 rise=last from=4.3u to=5.3u
let after_stop = back_stop + 50n
let after_overload = back_overload + 50n
let after_enable = back_enable + 50n
meas tran floor_stop min vout_die from=$&after_stop to=1.9u
meas tran floor_overload min vout_die from=$&after_overload to=3.2u
meas tran floor_enable min vout_die from=$&after_enable to=5.3u
let recovery_us = 1e6 * max(max(back_stop - 1.15u, back_overload - 2.15u), back_enable - 4.3u)
let settled_floor_v = min(min(floor_stop, floor_overload), floor_enable)
print cb_min_v drop_stop_mv drop_overload_mv drop_enable_mv drop_min_mv recovery_us settled_floor_v
.endc
.end
