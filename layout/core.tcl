# placement, um: gate driver under the switch row, phase generator under the driver's phase pins
set driver_x 30.0
set stage_y 52.0
set phase_x 155.65
set phase_y -8.96

# gate lines: driver output x (driver's own frame), switch gate x, track y in the channel
set gate_lines {
    g1  30.0 134.7 43.8
    g3  90.0 159.1 45.3
    g3s 120.0 170.2 46.8
    g2  170.0 201.3 48.3
    g4  230.0 225.5 49.8
}
set driver_top 42.2
set gate_w 0.5
set track_w 1.0

# phase lines: phase generator pin x (its own frame), driver pin x (driver's frame)
# ph1 and ph2 jog by the same length in mirror image, so their routes add the same load
set phase_top 2.96
set phase_jog -3.0
set phase_lines {
    ph1 14.03 141.0
    ph2 18.17 142.5
}
set soft_from 16.79
set soft_to 139.5
set soft_low -4.5
set soft_high -1.5
set soft_side 168.0
set driver_pin_y 0.3

# supplies: the driver's logic rail, the x of its column edges, whose ground straps stand at
# -2.6 um and supply straps at -1.0 um (met3, 1 um wide), and the buses over it
set rail_vddl 7.32
set driver_columns {20.0 80.0 110.0 160.0 220.0 240.28}
set driver_span {16.0 307.06}
set vss_bus {5.0 21.0}
set vdrive_bus {32.5 40.5}
set join_vddl 44.0
set logic_strap {-7.2 -4.2}
set phase_vss_x {148.0 152.0}
set phase_vddl_x {140.0 144.0}
set stage_vss {237.0 245.0}
set stage_vin {110.0 120.0}
set stage_vout {175.5 183.5}

file mkdir build/layout
cd build/layout
file delete -force core.mag core.gds
drc off
crashbackups stop
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load core
units microns
snap internal

proc um {v} { expr {round($v * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# via stack with landing pads
proc via {x y from to} {
    set layers {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    set cut_size {0.26 0.28 0.32}
    set pad_size {0.38 0.44 0.5 0.6}
    set i0 [lsearch $layers $from]
    set i1 [lsearch $layers $to]
    for {set i $i0} {$i < $i1} {incr i} {
        foreach j [list $i [expr {$i + 1}]] {
            set h [expr {[lindex $pad_size $j] / 2.0}]
            rect [lindex $layers $j] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        set h [expr {[lindex $cut_size $i] / 2.0}]
        rect [lindex $cuts $i] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# met2 up from (x1, y1) to y, across on met3 to x2, met2 on to y2
proc jog {x1 y1 x2 y2 y vertical across} {
    if {$y1 != $y} { vwire m2 $x1 $y1 $y $vertical }
    via $x1 $y m2 m3
    hwire m3 $y $x1 $x2 $across
    via $x2 $y m2 m3
    vwire m2 $x2 $y $y2 $vertical
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# blocks
box values 0 0 0 0
getcell power_stage child 0 0 parent 0um ${stage_y}um
getcell gate_driver child 0 0 parent ${driver_x}um 0um
getcell phase_gen child 0 0 parent ${phase_x}um ${phase_y}um

# gate lines
foreach {name from to track} $gate_lines {
    jog [expr {$from + $driver_x}] [expr {$driver_top - 0.2}] $to [expr {$stage_y + 1.0}] $track $gate_w $track_w
}

# phase lines
set top [expr {$phase_y + $phase_top}]
foreach {name from to} $phase_lines {
    jog [expr {$from + $phase_x}] [expr {$top - 0.3}] [expr {$to + $driver_x}] $driver_pin_y $phase_jog 0.26 0.34
}

# soft goes round the phase lines
jog [expr {$soft_from + $phase_x}] [expr {$top - 0.3}] $soft_side $soft_high $soft_low 0.26 0.34
jog $soft_side $soft_high [expr {$soft_to + $driver_x}] $driver_pin_y $soft_high 0.26 0.34

# driver ground bus on met4, a via array on every ground strap, up to the stage's ground plate
lassign $driver_span x1 x2
set x1 [expr {$x1 + $driver_x}]
set x2 [expr {$x2 + $driver_x}]
lassign $vss_bus y1 y2
rect m4 $x1 $y1 $x2 $y2
foreach x0 $driver_columns {
    set x [expr {$x0 + $driver_x - 2.6}]
    rect via3 [expr {$x - 0.35}] [expr {$y1 + 0.2}] [expr {$x + 0.35}] [expr {$y2 - 0.2}]
}
rect m4 [lindex $stage_vss 0] $y1 [lindex $stage_vss 1] [expr {$stage_y + 1.0}]

# driver supply bus on met5, over a met4 pad and via arrays on every supply strap
lassign $vdrive_bus y1 y2
rect m5 $x1 $y1 $x2 $y2
foreach x0 $driver_columns {
    set x [expr {$x0 + $driver_x - 1.0}]
    rect m4 [expr {$x - 2.0}] $y1 [expr {$x + 2.0}] $y2
    rect via3 [expr {$x - 0.35}] [expr {$y1 + 0.2}] [expr {$x + 0.35}] [expr {$y2 - 0.2}]
    rect via4 [expr {$x - 1.7}] [expr {$y1 + 0.4}] [expr {$x + 1.7}] [expr {$y2 - 0.4}]
}

# phase generator rails out to its left edge, widened, each up a via array
set vss_y $phase_y
set vddl_y [expr {$phase_y + $phase_top - 0.24}]
lassign $phase_vss_x x1 x2
rect m1 $x1 [expr {$vss_y - 2.0}] [expr {$phase_x + 1.0}] [expr {$vss_y + 0.24}]
foreach layer {m2 m3} { rect $layer $x1 [expr {$vss_y - 2.0}] $x2 [expr {$vss_y + 0.24}] }
foreach cut {via1 via2 via3} { rect $cut [expr {$x1 + 0.2}] [expr {$vss_y - 1.8}] [expr {$x2 - 0.2}] [expr {$vss_y + 0.04}] }
lassign $vss_bus y1 y2
rect m4 $x1 [expr {$vss_y - 2.0}] $x2 [expr {$y1 + 1.0}]

lassign $phase_vddl_x x1 x2
lassign $logic_strap y1 y2
rect m1 $x1 [expr {$vddl_y - 0.24}] [expr {$phase_x + 1.0}] $y2
foreach layer {m2 m3} { rect $layer $x1 $y1 $x2 $y2 }
rect m1 $x1 $y1 $x2 $y2
foreach cut {via1 via2 via3} { rect $cut [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}] }

# logic supply on to the driver's logic rail, met4 to the old join, met2 up
rect m4 [expr {$join_vddl - 1.5}] $y1 $x2 $y2
foreach cut {via2 via3} { rect $cut [expr {$join_vddl - 1.3}] [expr {$y1 + 0.2}] [expr {$join_vddl + 1.3}] [expr {$y2 - 0.2}] }
rect m2 [expr {$join_vddl - 1.5}] $y1 [expr {$join_vddl + 1.5}] $y2
rect m3 [expr {$join_vddl - 1.5}] $y1 [expr {$join_vddl + 1.5}] $y2
vwire m2 $join_vddl $y2 [expr {$rail_vddl + 0.5}] 2.0
hwire m1 $rail_vddl [expr {$join_vddl - 1.0}] [expr {$driver_x + 17.0}] 1.0
rect via1 [expr {$join_vddl - 0.8}] [expr {$rail_vddl - 0.4}] [expr {$join_vddl + 0.8}] [expr {$rail_vddl + 0.4}]

# ports
port_label vin m3 [lindex $stage_vin 0] $stage_y [lindex $stage_vin 1] [expr {$stage_y + 1.0}]
port_label vout m3 [lindex $stage_vout 0] $stage_y [lindex $stage_vout 1] [expr {$stage_y + 1.0}]
port_label vss m3 [lindex $stage_vss 0] [expr {$stage_y - 0.4}] [lindex $stage_vss 1] [expr {$stage_y + 1.0}]
port_label vdrive m5 [lindex $stage_vin 0] [expr {[lindex $vdrive_bus 0] + 1.0}] [lindex $stage_vin 1] [expr {[lindex $vdrive_bus 1] - 1.0}]
port_label vddl m3 [lindex $phase_vddl_x 0] [lindex $logic_strap 0] [lindex $phase_vddl_x 1] [lindex $logic_strap 1]
foreach {name x} {en 23.475 pulse 8.725 coarse 15.165 sel_ref 34.73} {
    set x [expr {$x + $phase_x}]
    port_label $name m2 [expr {$x - 0.13}] [expr {$phase_y - 0.8}] [expr {$x + 0.13}] [expr {$phase_y - 0.1}]
}

set x [expr {$driver_x + 306.175}]
port_label ready m2 [expr {$x - 0.2}] -0.8 [expr {$x + 0.2}] 0.1

select top cell
gds write core.gds
save core
quit -noprompt
