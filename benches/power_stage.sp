* power_stage: gates pulsed every cycle at 20 MHz, output held at 1.32 V
.include ../circuits/power_stage.spice

.param vdd=3.0

* input supply, board and package
vsource vsource 0 {vdd}
cboard vsource board_esr 1u
rboard_esr board_esr 0 10m
rpackage vsource vin_package 0.1
lpackage vin_package vin 2n

* gate drive, 1 ns edges and 1.5 ns of non-overlap, through the driver's output resistance
vg1 g1_drive 0 pulse({vdd} 0 2.5n 1n 1n 20n 50n)
vg2 g2_drive 0 pulse(0 {vdd} 2.5n 1n 1n 20n 50n)
vg3 g3_drive 0 pulse({vdd} 0 0 1n 1n 25n 50n)
rg1 g1_drive g1 40
rg2 g2_drive g2 40
rg3 g3_drive g3 40
rg3s g3_drive g3s 200
rg4 g3_drive g4 40

* output held by the bench, current read through vsense
vhold hold 0 1.32
vsense vout hold 0

* the output charge is integrated in the simulation, because a trapezoid sum of the
* sampled current spikes reads several percent off with xmu=0.3
bq 0 q i=i(vsense)
cq q 0 1
.ic v(q)=0

xdut vin vout 0 g1 g2 g3 g3s g4 ct cb power_stage

.save v(q)
.tran 0.1n 1.5u 0 1n
.meas tran charge_start find v(q) at=1u
.meas tran charge_end find v(q) at=1.5u
.meas tran output_current_ma param='(charge_end - charge_start) / 0.5u * 1e3'
.end
