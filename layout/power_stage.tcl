# switch sizes, w per finger (um)
set finger_w 10
set gate_l 0.5
set fingers(s1) 33
set fingers(s3) 16
set fingers(s3s) 6
set fingers(s2) 32
set fingers(s4) 24

# flying capacitor units
set unit_w 30
set unit_l 30
set units_x 9
set units_y 9

# gate pins on met2 at the bottom edge, x of centre (um)
set pin_x(g1) 134.7
set pin_x(g3) 159.1
set pin_x(g3s) 170.2
set pin_x(g2) 201.3
set pin_x(g4) 225.5

# row
set row_x 109.0
set strap_w 12.0
set device_gap 2.0
set device_y 4.0
set pin_h 1.5
set bus_h 12.0

file mkdir build/layout
cd build/layout
file delete -force power_stage.mag power_stage.gds
drc off
load power_stage
units microns

proc on_grid {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc extent {layer area} {
    box values {*}$area
    select clear
    select area $layer
    set result [select bbox]
    select clear
    return $result
}

# one switch from the kit's generator, measured after placement
proc place_switch {name device count x y guard_vias} {
    global finger_w gate_l
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w $finger_w
    dict set params l $gate_l
    dict set params nf $count
    # gate contacts on the bottom side only, so the drains can leave at the top on met2
    dict set params topc 0
    foreach side {viagb viagl viagr viagt} {
        dict set params $side [expr {$side in $guard_vias ? 100 : 0}]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    set outline [select bbox]
    select clear
    set channel [extent [expr {[string index $device 0] eq "p" ? "mvpmos" : "mvnmos"}] $outline]
    set pitch [expr {$count > 1 ? ([lindex $channel 2] - [lindex $channel 0] - $gate_l) / ($count - 1) : $gate_l + 0.29}]
    return [dict create outline $outline channel $channel pitch $pitch count $count]
}

# source and drain strips of one switch; odd strips are drains
proc wire_switch {sw drain_top} {
    global gate_l pin_h
    lassign [dict get $sw channel] gx1 dy1 gx2 dy2
    set pitch [dict get $sw pitch]
    set count [dict get $sw count]
    set x0 [expr {$gx1 - ($pitch - $gate_l) / 2.0}]
    set drain_w [expr {2 * $pitch - 0.62}]
    for {set k 0} {$k <= $count} {incr k} {
        set xs [expr {$x0 + $k * $pitch}]
        if {$k % 2} {
            set half [expr {$drain_w / 2}]
            rect metal1 [expr {$xs - $half + 0.05}] $dy1 [expr {$xs + $half - 0.05}] $dy2
            rect metal2 [expr {$xs - $half}] [expr {$dy1 + 0.2}] [expr {$xs + $half}] [expr {$dy2 + 0.2}]
            rect via1 [expr {$xs - 0.3}] [expr {$dy1 + 0.2}] [expr {$xs + 0.3}] [expr {$dy2 - 0.2}]
            # the source plate's met3 to met4 stitch sits over the drains, clear of the source via2
            rect via3 [expr {$xs - 0.16}] [expr {$dy1 + 0.3}] [expr {$xs + 0.16}] [expr {$dy2 - 0.3}]
        } else {
            rect metal2 [expr {$xs - 0.15}] [expr {$dy1 + 0.2}] [expr {$xs + 0.15}] [expr {$dy2 - 0.2}]
            rect via1 [expr {$xs - 0.13}] [expr {$dy1 + 0.2}] [expr {$xs + 0.13}] [expr {$dy2 - 0.2}]
            rect via2 [expr {$xs - 0.14}] [expr {$dy1 + 0.25}] [expr {$xs + 0.14}] [expr {$dy2 - 0.25}]
        }
    }
    set x_last [expr {$x0 + $count * $pitch}]

    # gate bar under the fingers
    rect metal1 $gx1 [expr {$dy1 - 0.48}] $gx2 [expr {$dy1 - 0.16}]
    rect metal2 [expr {$gx1 - 0.1}] $pin_h [expr {$gx2 + 0.1}] [expr {$dy1 - 0.19}]
    rect via1 $gx1 [expr {$dy1 - 0.45}] $gx2 [expr {$dy1 - 0.19}]

    # drain bar above the guard ring
    rect metal2 [expr {$x0 - 0.2}] [expr {$dy2 + 0.1}] [expr {$x_last + 0.2}] [expr {$drain_top + 4.5}]
    rect via2 [expr {$x0 - 0.1}] [expr {$drain_top + 1.2}] [expr {$x_last + 0.1}] [expr {$drain_top + 2.7}]
}

# flying capacitor, placed clear of the row and moved down once the row is known
set cap_params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set cap_params w $unit_w
dict set cap_params l $unit_l
dict set cap_params nx $units_x
dict set cap_params ny $units_y
box values 0um 2000um 0um 2000um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcfly {*}$cap_params
select cell xcfly
set cap_outline [select bbox]
select clear
set plate_area [extent metal3 $cap_outline]
set mim_area [extent mimcap $cap_outline]

# switches, left to right, with the vout strap after s3s
set order {s1 s3 s3s s2 s4}
set device(s1) pfet_g5v0d10v5
set ties(s1) {viagl}
foreach name {s3 s3s s2 s4} {
    set device($name) nfet_g5v0d10v5
    set ties($name) {viagb}
}
set x [expr {$row_x + $strap_w}]
foreach name $order {
    set sw($name) [place_switch x$name $device($name) $fingers($name) $x $device_y $ties($name)]
    lassign [dict get $sw($name) outline] left($name) - right($name) -
    set x [expr {$right($name) + $device_gap}]
    if {$name eq "s3s"} {
        set x [expr {$right($name) + $strap_w}]
    }
}

set drain_top 0
set plate_top 1e9
foreach name $order {
    lassign [dict get $sw($name) channel] gx1 dy1 gx2 dy2
    set drain_top [expr {max($drain_top, $dy2)}]
    set plate_top [expr {min($plate_top, $dy2 - 0.15)}]
    set x0 [expr {$gx1 - ([dict get $sw($name) pitch] - $gate_l) / 2.0}]
    set bar($name) [list [expr {$x0 - 0.2}] [expr {$x0 + $fingers($name) * [dict get $sw($name) pitch] + 0.2}]]
}
set array_y [expr {$drain_top + 1.0 + $bus_h + 1.6}]

# move the array so its bottom plate starts at x 0 and array_y
set dx [expr {-[lindex $plate_area 0]}]
set dy [expr {$array_y - [lindex $plate_area 1]}]
select cell xcfly
if {$dx < 0} {move w [expr {-$dx}]um} else {move e ${dx}um}
if {$dy < 0} {move s [expr {-$dy}]um} else {move n ${dy}um}
select clear
lassign $plate_area px1 py1 px2 py2
set plate_area [list [expr {$px1 + $dx}] [expr {$py1 + $dy}] [expr {$px2 + $dx}] [expr {$py2 + $dy}]]
lassign $mim_area mx1 my1 mx2 my2
set mim_area [list [expr {$mx1 + $dx}] [expr {$my1 + $dy}] [expr {$mx2 + $dx}] [expr {$my2 + $dy}]]

# supply plates over the sources, met3 and met4, down to the bottom edge
set vin_strap [list $row_x [expr {$row_x + $strap_w}]]
set vout_strap [list $right(s3s) $left(s2)]
set vss_strap [list $right(s4) [expr {$right(s4) + $strap_w}]]
set supply(vin) [list $row_x $right(s1)]
set supply(vout) [list $left(s3) $right(s2)]
set supply(vss) [list $left(s4) [lindex $vss_strap 1]]
foreach net {vin vout vss} {
    lassign $supply($net) x1 x2
    rect metal3 $x1 0 $x2 $plate_top
    rect metal4 $x1 0 $x2 $plate_top
}

# drain pads, ct bus on met4, cb joined to the bottom plates on met3
set bus_top [expr {$array_y - 1.6}]
rect metal3 [expr {[lindex $bar(s1) 0] - 0.1}] [expr {$drain_top + 1.0}] [expr {[lindex $bar(s3s) 1] + 0.1}] [expr {$drain_top + 4.5}]
rect metal3 [expr {[lindex $bar(s2) 0] - 0.1}] [expr {$drain_top + 1.0}] [expr {[lindex $bar(s4) 1] + 0.1}] [expr {$array_y + 1.0}]
rect metal4 [lindex $plate_area 0] [expr {$drain_top + 1.0}] [lindex $plate_area 2] $bus_top
rect via3 [expr {[lindex $bar(s1) 0]}] [expr {$drain_top + 3.0}] [expr {[lindex $bar(s3s) 1]}] [expr {$drain_top + 4.4}]

# bottom plates joined into one met3 sheet
rect metal3 {*}$plate_area

# top plates joined between rows and down to the bus
set pitch_x [expr {$units_x > 1 ? ([lindex $mim_area 2] - [lindex $mim_area 0] - $unit_w) / ($units_x - 1) : 0}]
set pitch_y [expr {$units_y > 1 ? ([lindex $mim_area 3] - [lindex $mim_area 1] - $unit_l) / ($units_y - 1) : 0}]
for {set i 0} {$i < $units_x} {incr i} {
    set cx [expr {[lindex $mim_area 0] + $i * $pitch_x}]
    rect metal4 [expr {$cx + 0.195}] [expr {$bus_top - 0.5}] [expr {$cx + $unit_w - 0.195}] [expr {[lindex $mim_area 1] + 0.195}]
    for {set j 0} {$j < $units_y - 1} {incr j} {
        set cy [expr {[lindex $mim_area 1] + $j * $pitch_y}]
        rect metal4 [expr {$cx + 0.195}] [expr {$cy + $unit_l - 0.195}] [expr {$cx + $unit_w - 0.195}] [expr {$cy + $pitch_y + 0.195}]
    }
}

# switch wiring
foreach name $order {
    wire_switch $sw($name) $drain_top
}
foreach net {vin vout vss} {
    lassign [set ${net}_strap] x1 x2
    rect via3 [expr {$x1 + 0.5}] 0.5 [expr {$x2 - 0.5}] [expr {$plate_top - 0.5}]
}

# s1 well tie to vin, left side of its guard ring
lassign [dict get $sw(s1) channel] gx1 dy1 gx2 dy2
rect metal1 [expr {$gx1 - 2.4}] [expr {$dy1 - 0.5}] [expr {$gx1 - 0.7}] [expr {$dy2 - 0.2}]
rect metal2 [expr {$gx1 - 2.35}] [expr {$dy1 - 0.45}] [expr {$gx1 - 0.95}] [expr {$dy2 - 0.25}]
rect via1 [expr {$gx1 - 2.3}] [expr {$dy1 - 0.4}] [expr {$gx1 - 1.0}] [expr {$dy2 - 0.3}]
rect via2 [expr {$gx1 - 2.3}] [expr {$dy1 - 0.4}] [expr {$gx1 - 1.0}] [expr {$dy2 - 0.3}]

# nfet guard rings to vss along their bottom sides
lassign [dict get $sw(s3) channel] gx1 dy1 gx2 dy2
lassign $vss_strap x1 x2
rect metal1 [expr {$gx1 - 0.9}] [expr {$dy1 - 2.08}] [expr {$x2 - 0.5}] [expr {$dy1 - 0.85}]
rect metal2 [expr {$x1 + 0.45}] [expr {$dy1 - 2.03}] [expr {$x2 - 0.55}] [expr {$dy1 - 0.9}]
rect via1 [expr {$x1 + 0.5}] [expr {$dy1 - 1.98}] [expr {$x2 - 0.6}] [expr {$dy1 - 0.95}]
rect via2 [expr {$x1 + 0.5}] [expr {$dy1 - 1.98}] [expr {$x2 - 0.6}] [expr {$dy1 - 0.95}]

# gate pins
foreach name $order pin {g1 g3 g3s g2 g4} {
    lassign [dict get $sw($name) channel] gx1 dy1 gx2 dy2
    if {$pin_x($pin) < $gx1 + 0.5 || $pin_x($pin) > $gx2 - 0.5} {
        error "pin $pin at $pin_x($pin) must lie within [expr {$gx1 + 0.5}] to [expr {$gx2 - 0.5}]"
    }
    rect metal2 [expr {$pin_x($pin) - 0.5}] 0 [expr {$pin_x($pin) + 0.5}] [expr {$pin_h + 0.1}]
    box values [on_grid [expr {$pin_x($pin) - 0.5}]]um 0um [on_grid [expr {$pin_x($pin) + 0.5}]]um 0.5um
    label $pin c metal2
    port make
}

# supply pins at the bottom edge, plate pins for probing
foreach net {vin vout vss} {
    lassign [set ${net}_strap] x1 x2
    box values [on_grid [expr {$x1 + 1}]]um 0um [on_grid [expr {$x2 - 1}]]um 1um
    label $net c metal3
    port make
}
set cx [expr {[lindex $mim_area 0] + 15}]
box values [on_grid $cx]um [on_grid [expr {[lindex $mim_area 1] + 15}]]um [on_grid [expr {$cx + 1}]]um [on_grid [expr {[lindex $mim_area 1] + 16}]]um
label ct c metal4
port make
box values [on_grid [expr {[lindex $plate_area 0] + 0.1}]]um [on_grid [expr {[lindex $plate_area 1] + 0.1}]]um [on_grid [expr {[lindex $plate_area 0] + 0.3}]]um [on_grid [expr {[lindex $plate_area 3] - 0.1}]]um
label cb c metal3
port make

save power_stage
writeall force {*}[cellname list children power_stage]
gds write power_stage
quit -noprompt
