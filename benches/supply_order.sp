* supply_order: vin before vddl and vddl before vin, with en low and the clock idle, trim_ref low or high
.include ../circuits/autreg.spice
.include include/board_supply.spice

.param vdd=3.3 vddl=1.8

* order a: vin at 0 to 1 us, vddl at 5 to 6 us
vsource_a vsource_a 0 pwl(0 0 1u {vdd})
xsupply_a vsource_a vin_a vss_die_a board_supply
vlogic_a vlogic_a 0 pwl(0 0 5u 0 6u {vddl})
rlogic_a vlogic_a vddl_a 1

* order b: vddl at 0 to 1 us, vin at 5 to 6 us
vsource_b vsource_b 0 pwl(0 0 5u 0 6u {vdd})
xsupply_b vsource_b vin_b vss_die_b board_supply
vlogic_b vlogic_b 0 pwl(0 0 1u {vddl})
rlogic_b vlogic_b vddl_b 1

* tester cells idle and low, on the logic rail of each order
xbclk_a 0 0 0 vlogic_a vlogic_a clk_a sky130_fd_sc_hd__buf_2
xben_a 0 0 0 vlogic_a vlogic_a en_a sky130_fd_sc_hd__buf_2
xbsel_a 0 0 0 vlogic_a vlogic_a sel_a sky130_fd_sc_hd__buf_2
xbcode_a 0 0 0 vlogic_a vlogic_a code_a sky130_fd_sc_hd__buf_2
xbclk_b 0 0 0 vlogic_b vlogic_b clk_b sky130_fd_sc_hd__buf_2
xben_b 0 0 0 vlogic_b vlogic_b en_b sky130_fd_sc_hd__buf_2
xbsel_b 0 0 0 vlogic_b vlogic_b sel_b sky130_fd_sc_hd__buf_2
xbcode_b 0 0 0 vlogic_b vlogic_b code_b sky130_fd_sc_hd__buf_2

* reference; trim_ref parked low in a and b, held at 1.35 V in c and d, which repeat a and b
vreference reference 0 0.9
rreference_a reference vref_a 10k
rreference_b reference vref_b 10k
rreference_c reference vref_c 10k
rreference_d reference vref_d 10k
vtrim trim_source 0 0
rtrim_a trim_source trim_a 100
rtrim_b trim_source trim_b 100
vtrim_high trim_high 0 1.35
rtrim_c trim_high trim_c 100
rtrim_d trim_high trim_d 100

* orders c and d
vsource_c vsource_c 0 pwl(0 0 1u {vdd})
xsupply_c vsource_c vin_c vss_die_c board_supply
vlogic_c vlogic_c 0 pwl(0 0 5u 0 6u {vddl})
rlogic_c vlogic_c vddl_c 1
vsource_d vsource_d 0 pwl(0 0 5u 0 6u {vdd})
xsupply_d vsource_d vin_d vss_die_d board_supply
vlogic_d vlogic_d 0 pwl(0 0 1u {vddl})
rlogic_d vlogic_d vddl_d 1
xbclk_c 0 0 0 vlogic_c vlogic_c clk_c sky130_fd_sc_hd__buf_2
xben_c 0 0 0 vlogic_c vlogic_c en_c sky130_fd_sc_hd__buf_2
xbsel_c 0 0 0 vlogic_c vlogic_c sel_c sky130_fd_sc_hd__buf_2
xbcode_c 0 0 0 vlogic_c vlogic_c code_c sky130_fd_sc_hd__buf_2
xbclk_d 0 0 0 vlogic_d vlogic_d clk_d sky130_fd_sc_hd__buf_2
xben_d 0 0 0 vlogic_d vlogic_d en_d sky130_fd_sc_hd__buf_2
xbsel_d 0 0 0 vlogic_d vlogic_d sel_d sky130_fd_sc_hd__buf_2
xbcode_d 0 0 0 vlogic_d vlogic_d code_d sky130_fd_sc_hd__buf_2

* a small standing load, as the core's leakage
rload_a vout_a vss_die_a 100k
rload_b vout_b vss_die_b 100k
rload_c vout_c vss_die_c 100k
rload_d vout_d vss_die_d 100k

xdut_a vin_a vout_a vss_die_a vddl_a clk_a en_a vref_a trim_a sel_a code_a code_a code_a code_a code_a decision_a ready_a autreg
xdut_b vin_b vout_b vss_die_b vddl_b clk_b en_b vref_b trim_b sel_b code_b code_b code_b code_b code_b decision_b ready_b autreg
xdut_c vin_c vout_c vss_die_c vddl_c clk_c en_c vref_c trim_c sel_c code_c code_c code_c code_c code_c decision_c ready_c autreg
xdut_d vin_d vout_d vss_die_d vddl_d clk_d en_d vref_d trim_d sel_d code_d code_d code_d code_d code_d decision_d ready_d autreg

.tran 1n 8u 0 20n
.control
run
let vout_die_a = v(vout_a) - v(vss_die_a)
let vout_die_b = v(vout_b) - v(vss_die_b)
let vout_die_c = v(vout_c) - v(vss_die_c)
let vout_die_d = v(vout_d) - v(vss_die_d)
meas tran vout_peak_a max vout_die_a from=0 to=8u
meas tran vout_peak_b max vout_die_b from=0 to=8u
meas tran vout_peak_c max vout_die_c from=0 to=8u
meas tran vout_peak_d max vout_die_d from=0 to=8u
let vout_peak_mv = 1e3 * max(max(vout_peak_a, vout_peak_b), max(vout_peak_c, vout_peak_d))
print vout_peak_mv
.endc
.end
