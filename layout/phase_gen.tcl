# row, left to right: instance, cell, mirrored
set row {
    tap_0      tapvpwrvgnd_1 0
    xdelay2a   dlygate4sd3_1 0
    xdelay2b   dlygate4sd3_1 0
    tap_1      tapvpwrvgnd_1 0
    xpulse_inv inv_1         0
    xgate1     nor3_1        1
    xbuf1a     inv_1         0
    tap_2      tapvpwrvgnd_1 0
    xbuf1b     inv_2         0
    xsoft_a    inv_1         0
    xsoft_b    inv_2         0
    xbuf2b     inv_2         1
    tap_3      tapvpwrvgnd_1 0
    xbuf2a     inv_1         1
    xgate2     nor3_1        0
    xen_inv    inv_1         1
    tap_4      tapvpwrvgnd_1 0
    xdelay1b   dlygate4sd3_1 1
    xdelay1a   dlygate4sd3_1 1
    tap_5      tapvpwrvgnd_1 0
    xblock1    nand2b_1      0
    tap_6      tapvpwrvgnd_1 0
}

# port x, um from the left edge
# A port moved off its cell pin jogs on met2 just inside the edge, so it must stay clear of
# the neighbouring ports' routes. ph1 and ph2 stay mirrored about the row centre (16.10 um).
set pin_x(en)     23.475
set pin_x(sel_ref) 34.73
set pin_x(pulse)  8.725
set pin_x(coarse) 15.165
set pin_x(ph1)    14.030
set pin_x(soft)   16.790
set pin_x(ph2)    18.170

# cell widths and pin access points (x in the unmirrored cell), um
array set width {
    tapvpwrvgnd_1 0.46 inv_1 1.38 inv_2 1.38 nor3_1 1.84
    dlygate4sd3_1 3.68 dlygate4sd1_1 3.22 nand2b_1 2.30
}
array set access {
    inv_1,A 0.445 inv_1,Y 0.905
    inv_2,A 0.23  inv_2,Y 0.69
    nor3_1,A 1.615 nor3_1,B 0.695 nor3_1,C 0.235 nor3_1,Y 0.235
    dlygate4sd3_1,A 0.23 dlygate4sd3_1,X 3.47
    dlygate4sd1_1,A 0.225 dlygate4sd1_1,X 2.615
    nand2b_1,A_N 0.235 nand2b_1,B 0.695 nand2b_1,Y 2.07
}

# row and routing grid, um
set height 2.72
set rail 0.24
set low 0.85
set mid 1.19
set high 1.53
set top 1.87
set track(pulse) 0.36
set track(enable) 1.00
set track(ph2) 1.64
set track(ph1) 2.28
set jog_out 2.62
set jog_in 0.62

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pad {layer x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# pin access on li1, up to met2
proc stack {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.26 0.32
    pad mcon $x $y 0.17 0.17
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.28 0.37
    pad metal3 $x $y 0.34 0.34
    pad via2 $x $y 0.28 0.28
}

# manhattan wire through points
# met1 ends reach 0.145 past the point to enclose an mcon there, other layers end at the point
proc run {layer width points} {
    set half [expr {$width / 2.0}]
    set end [expr {$layer eq "metal1" ? 0.145 : 0}]
    set last [expr {[llength $points] / 2 - 2}]
    set index 0
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        set start [expr {$index == 0 ? $end : $half}]
        set stop [expr {$index == $last ? $end : $half}]
        if {$y1 == $y2} {
            if {$x1 > $x2} {lassign [list $x2 $x1 $stop $start] x1 x2 start stop}
            rect $layer [expr {$x1 - $start}] [expr {$y1 - $half}] [expr {$x2 + $stop}] [expr {$y1 + $half}]
        } else {
            if {$y1 > $y2} {lassign [list $y2 $y1 $stop $start] y1 y2 start stop}
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $start}] [expr {$x1 + $half}] [expr {$y2 + $stop}]
        }
        incr index
    }
}

proc land {x y} {
    pad mcon $x $y 0.17 0.17
}

# li1 pin to li1 pin on met1, landed at both ends
proc link {points} {
    land {*}[lrange $points 0 1]
    land {*}[lrange $points end-1 end]
    run metal1 0.23 $points
}

# placement
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load phase_gen -silent
set x 0
foreach {name cell mirrored} $row {
    box [format %.3fum $x] 0um [format %.3fum $x] 0um
    getcell sky130_fd_sc_hd__$cell
    if {$mirrored} {sideways}
    identify $name
    select clear
    set origin($name) $x
    set type($name) $cell
    set flip($name) $mirrored
    set x [expr {$x + $width($cell)}]
}
set right $x

proc at {name pin} {
    global origin type flip width access
    set offset $access($type($name),$pin)
    if {$flip($name)} {set offset [expr {$width($type($name)) - $offset}]}
    return [expr {$origin($name) + $offset}]
}

# delay lines
foreach {from to} {xdelay2a xdelay2b
                   xdelay1a xdelay1b} {
    link [list [at $from X] $mid [at $to A] $mid]
}

# late phases into the gates
link [list [at xdelay2b X] $top [at xgate1 B] $top]
link [list [at xdelay1b X] $top [at xgate2 A] $top [at xgate2 A] $high]

# pulse_b
link [list [at xpulse_inv Y] $mid [at xpulse_inv Y] $low [at xgate1 A] $low]

# gates to phase buffers
foreach {gate first second} {xgate1 xbuf1a xbuf1b xgate2 xbuf2a xbuf2b} {
    link [list [at $gate Y] $top [at $first A] $top [at $first A] $mid]
    link [list [at $first Y] $mid [at $second A] $mid]
}

# soft_b
link [list [at xsoft_a Y] $mid [at xsoft_b A] $mid]

# en_b to the second gate, under the late1 link
link [list [at xgate2 B] $high [at xgate2 B] $low [at xen_inv Y] $low [at xen_inv Y] $mid]

# Block1 to the first gate. The gate sits past the delay line, so that the ph1 route keeps its
# length, and block1 runs on the pulse track's level under the delay line: on the enable track
# it added 0.55 fF to ph1 and 2 ps to the decision path.
set x1 [at xgate1 C]
set x2 [at xblock1 Y]
set x_turn 21.6
stack $x1 $mid
run metal2 0.26 [list $x1 $mid $x1 $track(enable)]
via2 $x1 $track(enable)
stack $x2 $mid
run metal2 0.26 [list $x2 $mid $x2 $track(pulse)]
via2 $x2 $track(pulse)
run metal3 0.34 [list $x1 $track(enable) $x_turn $track(enable) $x_turn $track(pulse) $x2 $track(pulse)]

# en into the block gate, joining its own input on met2 under the block1 line
set x [at xblock1 B]
stack $x $mid
run metal2 0.26 [list $x $mid $x $track(pulse) $pin_x(en) $track(pulse)]

# sel_ref over the block gate on met3, down to its pin past the gate's output
set x [at xblock1 A_N]
stack $x $mid
run metal2 0.26 [list $x $mid $x $track(ph2)]
via2 $x $track(ph2)
via2 $pin_x(sel_ref) $track(ph2)
run metal3 0.34 [list $x $track(ph2) $pin_x(sel_ref) $track(ph2)]
run metal2 0.26 [list $pin_x(sel_ref) $track(ph2) $pin_x(sel_ref) -$rail]

# pulse to the second gate
set x [at xgate2 C]
stack $x $mid
run metal2 0.26 [list $x $mid $x $track(pulse)]
via2 $x $track(pulse)
via2 $pin_x(pulse) $track(pulse)
run metal3 0.34 [list $pin_x(pulse) $track(pulse) $x $track(pulse)]

# inputs from the bottom edge
foreach {port name} {en xen_inv pulse xpulse_inv coarse xsoft_a} {
    set x [at $name A]
    stack $x $mid
    run metal2 0.26 [list $x $mid $x $jog_in $pin_x($port) $jog_in $pin_x($port) -$rail]
}

# outputs to the top edge
# ph1 and ph2 leave mirrored buffers on equal met2 routes, and reach the far delay lines on
# met3 tracks of equal length
foreach {port name} {ph1 xbuf1b soft xsoft_b ph2 xbuf2b} {
    set x [at $name Y]
    stack $x $mid
    run metal2 0.26 [list $x $mid $x $jog_out $pin_x($port) $jog_out $pin_x($port) [expr {$height + $rail}]]
}
foreach {port name delay} {ph1 xbuf1b xdelay1a ph2 xbuf2b xdelay2a} {
    set x1 [at $name Y]
    set x2 [at $delay A]
    stack $x2 $mid
    run metal2 0.26 [list $x2 $mid $x2 $track($port)]
    via2 $x1 $track($port)
    via2 $x2 $track($port)
    run metal3 0.34 [list $x1 $track($port) $x2 $track($port)]
}

# ports
rect metal1 0 [expr {$height - $rail}] $right [expr {$height + $rail}]
label vddl center metal1
port make
rect metal1 0 -$rail $right $rail
label vss center metal1
port make
foreach port {en pulse coarse sel_ref} {
    rect metal2 [expr {$pin_x($port) - 0.13}] -$rail [expr {$pin_x($port) + 0.13}] 0.06
    label $port center metal2
    port make
}
foreach port {ph1 ph2 soft} {
    set y [expr {$height + $rail}]
    rect metal2 [expr {$pin_x($port) - 0.13}] [expr {$y - 0.3}] [expr {$pin_x($port) + 0.13}] $y
    label $port center metal2
    port make
}

file mkdir build/layout
select top cell
# the gds goes first, because save renames the cell after its path
gds write build/layout/phase_gen.gds
save build/layout/phase_gen
quit -noprompt
