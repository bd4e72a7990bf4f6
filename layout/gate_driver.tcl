# device sizes (total width, length, fingers)
array set size {
    detect_p1 {0.42 14 1}
    detect_p2 {0.42 6 1}
    detect_p3 {0.42 20 1}
    detect_n1 {0.42 4 1}
    detect_n2 {0.42 4 1}
    hyst_switch {0.42 0.5 1}
    ready_pass  {1 0.5 1}
    ready_hold  {1 0.5 1}
    ready_bleed {0.42 20 1}
    por_cap   {4 4 2}
    por_clear {0.42 1 1}
    por_hold  {2 0.5 1}
    decoupling  {200 4 8}
    hold_ap   {1 0.5 1}
    hold_an   {0.5 0.5 1}
    hold_bp   {2 0.5 1}
    hold_bn   {1 0.5 1}
    ls_na     {8 0.5 2}
    ls_nb     {8 0.5 2}
    ls_pa     {2 0.5 1}
    ls_pb     {2 0.5 1}
    ls_hold   {2 0.5 1}
    d1a_p     {4 0.5 1}
    d1a_n     {2 0.5 1}
    d1b_p     {10 0.5 2}
    d1b_n     {7 0.5 2}
    d1c_p     {52 0.5 13}
    d1c_n     {13 0.5 4}
    d2a_p     {10 0.5 2}
    d2a_n     {5 0.5 2}
    d2b_p     {40 0.5 10}
    d2b_n     {30 0.5 8}
    d3a_p     {6 0.5 2}
    d3a_n     {2 0.5 1}
    d3b_p     {17 0.5 5}
    d3b_n     {17 0.5 5}
    d3sa_p    {2 0.5 1}
    d3sa_n    {1 0.5 1}
    d3sb_p    {9 0.5 2}
    d3sb_n    {6 0.5 2}
    d4a_p     {7 0.5 2}
    d4a_n     {5 0.5 1}
    d4b_p     {38 0.5 8}
    d4b_n     {19 0.5 4}
}

# channels left to right and their output pins
set channels {1 3 3s 2 4}
set out_x {30 90 120 170 230}
set out_offset 10.0
set stages(1) {a b c}
foreach ch {3 3s 2 4} { set stages($ch) {a b} }

# bottom pins
set pin_x 141.0
set pin_pitch 1.5

# vertical plan
set y_soft 0.5
set y_ph1 2.5
set y_ph2 3.5
set y_row 4.6
set y_hold 8.5
set rail_h 1.0
set riser_w 0.5
set slot 1.6
set gap 0.8

set sc $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

drc off
crashbackups stop
addpath $sc
load gate_driver
units microns
snap internal

proc um {v} { expr {round($v * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# via stack
proc via {x y from to} {
    set layers {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set cut_size {0.17 0.26 0.28 0.32}
    set pad_size {0.17 0.32 0.37 0.5 0.5}
    set i0 [lsearch $layers $from]
    set i1 [lsearch $layers $to]
    for {set i $i0} {$i < $i1} {incr i} {
        foreach j [list $i [expr {$i + 1}]] {
            if {$j == 0} continue
            set h [expr {[lindex $pad_size $j] / 2.0}]
            rect [lindex $layers $j] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        set h [expr {[lindex $cut_size $i] / 2.0}]
        rect [lindex $cuts $i] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# generate a device
proc dev {name key side metal {rail 1}} {
    global size dev count made
    lassign $size($key) total l nf
    set type [expr {[regexp {p$|_p[ab1-3]$|switch$} $key] ? "pfet" : "nfet"}]
    set cell sky130_fd_pr__${type}_g5v0d10v5
    set p [sky130::${cell}_defaults]
    set w [um [expr {double($total) / $nf}]]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc [expr {$side eq "n"}]
    dict set p botc [expr {$side eq "s"}]
    foreach s {t b l r} { dict set p viag$s [expr {[string first $s $metal] >= 0 ? 100 : 0}] }
    # the kit names generated cells by a short hash, which gives two sizes here the same name,
    # so each parameter set is drawn into a cell named by a counter and copies use getcell.
    # a copy placed exactly on top of another is refused, so each starts apart.
    set key [list $cell $p]
    if {![info exists made($key)]} {
        set def ${cell}_[array size made]
        load $def
        units internal
        box values 0 0 0 0
        sky130::${cell}_draw [sky130::${cell}_check $p]
        units microns
        set ring [property FIXED_BBOX]
        box values -1000 -1000 1000 1000
        select clear
        select area polycont
        set pc [select bbox]
        select clear
        select area mv[string index $type 0]mos
        set gate [select bbox]
        select clear
        load gate_driver
        set made($key) [list $def $ring $pc $gate]
    }
    lassign $made($key) def ring pc gate
    incr count
    set y0 [expr {-20.0 * $count}]
    box values 0 $y0 0 $y0
    getcell $def
    identify $name
    set well [expr {$type eq "pfet" ? 0.475 : 0.145}]
    set dev($name) [dict create type $type w $w l $l nf $nf side $side rail $rail ring $ring \
        pc $pc gate $gate well $well x [expr {-[lindex $ring 0]}] y [expr {$y0 - [lindex $ring 1]}]]
}

proc get {name key} { global dev; return [dict get $dev($name) $key] }

# offsets from the ring centre
proc bar_rel {name} {
    lassign [get $name pc] px1 py1 px2 py2
    set c [expr {($py1 + $py2) / 2.0}]
    return [expr {[get $name side] eq "s" ? $c - 0.045 : $c + 0.045}]
}
proc half_width {name} {
    lassign [get $name ring] x1 y1 x2 y2
    return [expr {($x2 - $x1) / 2.0 + [get $name well]}]
}
proc below_bar {name} {
    lassign [get $name ring] x1 y1 x2 y2
    return [expr {[bar_rel $name] - $y1 + [get $name well]}]
}
proc above_ring {name} {
    lassign [get $name ring] x1 y1 x2 y2
    return [expr {$y2 + [get $name well]}]
}

# place a device and draw its gate bar, sources and drain strap
proc place {name x y} {
    global dev
    set x [um $x]
    set y [um $y]
    select cell $name
    set dx [expr {$x - [get $name x]}]
    set dy [expr {$y - [get $name y]}]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
    lassign [get $name ring] rx1 ry1 rx2 ry2
    lassign [get $name gate] gx1 gy1 gx2 gy2
    lassign [get $name pc] px1 py1 px2 py2
    set side [get $name side]
    set w [get $name w]
    set l [get $name l]
    set nf [get $name nf]
    set gx1 [expr {$gx1 + $x}]
    set gx2 [expr {$gx2 + $x}]
    set gy1 [expr {$gy1 + $y}]
    set gy2 [expr {$gy2 + $y}]
    set pcy [expr {($py1 + $py2) / 2.0 + $y}]

    # gate bar, widened outward for a via
    if {$side eq "s"} {
        rect m1 $gx1 [expr {$pcy - 0.205}] $gx2 [expr {$pcy + 0.115}]
        set yb [expr {$pcy - 0.045}]
    } else {
        rect m1 $gx1 [expr {$pcy - 0.115}] $gx2 [expr {$pcy + 0.205}]
        set yb [expr {$pcy + 0.045}]
    }

    # drains to a strap
    set hs [expr {min(0.8, max(0.32, $w - 0.1))}]
    set inset [expr {$w >= 0.9 ? 0.45 : $w / 2.0}]
    set ys [expr {$side eq "s" ? $gy1 + $inset : $gy2 - $inset}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$gx1 - 0.145 + $i * ($l + 0.29)}]
    }
    set drains {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [lindex $stripes $i]
        if {$i % 2 == 0 || ![get $name rail]} {
            rect m1 [expr {$xs - 0.13}] [expr {$ys - $hs / 2 - 0.03}] [expr {$xs + 0.13}] [expr {$ys + $hs / 2 + 0.03}]
            rect via1 [expr {$xs - 0.13}] [expr {$ys - $hs / 2}] [expr {$xs + 0.13}] [expr {$ys + $hs / 2}]
            rect m2 [expr {$xs - 0.13}] [expr {$ys - $hs / 2 - 0.03}] [expr {$xs + 0.13}] [expr {$ys + $hs / 2 + 0.03}]
        }
        if {$i % 2 == 0} {
            lappend drains $xs
        } else {
            lappend sources $xs
            if {[get $name rail]} {
                set yr [expr {$side eq "s" ? $ry2 + $y : $ry1 + $y}]
                vwire m1 $xs [expr {($gy1 + $gy2) / 2.0}] $yr 0.23
            }
        }
    }
    if {[llength $drains] > 1} {
        hwire m2 $ys [lindex $drains 0] [lindex $drains end] [expr {$hs + 0.06}]
    }
    dict set dev($name) cx $x
    dict set dev($name) cy $y
    dict set dev($name) bar [list $gx1 $gx2 $yb]
    dict set dev($name) strap [list [expr {[lindex $drains 0] - 0.13}] [expr {[lindex $drains end] + 0.13}] $ys [expr {$hs + 0.06}]]
    dict set dev($name) drains $drains
    dict set dev($name) sources $sources
    dict set dev($name) top [expr {$ry2 + $y}]
}

# ring to rail
proc to_rail {name y_rail} {
    lassign [get $name ring] rx1 ry1 rx2 ry2
    set x [get $name cx]
    set top [get $name top]
    rect m1 [expr {$x + $rx1}] [expr {$top - 0.115}] [expr {$x + $rx2}] $y_rail
}

# strap to riser
proc strap_to {name x_riser} {
    lassign [get $name strap] x1 x2 ys h
    hwire m2 $ys [expr {min($x1, $x_riser)}] [expr {max($x2, $x_riser)}] $h
    via $x_riser $ys m2 m3
}

# gate bar to riser
proc gate_to {name x_riser} {
    lassign [get $name bar] x1 x2 yb
    if {$x_riser > $x2} { set xl [expr {$x2 - 0.16}] } elseif {$x_riser < $x1} { set xl [expr {$x1 + 0.16}] } else { set xl $x_riser }
    via $xl $yb m1 m2
    hwire m2 $yb $xl $x_riser 0.32
    via $x_riser $yb m2 m3
}

proc bar_x {name} { lassign [get $name bar] x1 x2 yb; return [expr {($x1 + $x2) / 2.0}] }
proc bar_y {name} { lassign [get $name bar] x1 x2 yb; return $yb }
proc strap_y {name} { lassign [get $name strap] x1 x2 ys h; return $ys }

proc sc_cell {cell name x} {
    global y_row
    box values [um $x] $y_row [um $x] $y_row
    getcell sky130_fd_sc_hd__$cell
    identify $name
}

# generate every device
set count 0
foreach ch $channels {
    dev xls${ch}_na ls_na s t
    dev xls${ch}_nb ls_nb s t
    dev xls${ch}_hold ls_hold s t
    dev xls${ch}_pa ls_pa s t
    dev xls${ch}_pb ls_pb n tb
    foreach st $stages($ch) {
        dev xd${ch}${st}_n d${ch}${st}_n s t
        dev xd${ch}${st}_p d${ch}${st}_p s t
    }
}
dev xdetect_p1 detect_p1 s t 0
dev xdetect_p2 detect_p2 s t 0
dev xdetect_p3 detect_p3 s t
dev xhyst_switch hyst_switch s t 0
dev xdetect_n1 detect_n1 s t 0
dev xdetect_n2 detect_n2 s t
dev xready_pass ready_pass s t 0
dev xready_hold ready_hold s t
dev xready_bleed ready_bleed s t
dev xdecap decoupling s t
dev xhold_ap hold_ap s t
dev xhold_an hold_an s t
dev xhold_bp hold_bp s t
dev xhold_bn hold_bn s t
dev xpor_clear por_clear s t
dev xpor_hold por_hold s t
dev xpor_cap por_cap s t 0

set row_a {xdetect_n1 xdetect_n2 xhold_an xhold_bn xready_bleed xready_hold}
set row_b {xhold_ap xhold_bp}
set row_c {xready_pass}
set row_d {xdetect_p1 xdetect_p2 xdetect_p3 xhyst_switch}
foreach ch $channels {
    lappend row_a xls${ch}_na xls${ch}_nb xls${ch}_hold
    lappend row_b xls${ch}_pa xls${ch}_pb
    foreach st $stages($ch) {
        lappend row_c xd${ch}${st}_n
        lappend row_d xd${ch}${st}_p
    }
}

# gate line of a row
proc gate_line {names bottom} {
    set d 0
    foreach n $names { if {[get $n side] eq "s"} { set d [expr {max($d, [below_bar $n])}] } }
    return [um [expr {$bottom + $d}]]
}
proc row_top {names} {
    set t -1e9
    foreach n $names { set t [expr {max($t, [get $n cy] + [above_ring $n])}] }
    return $t
}

# column plan
set x_det 0
foreach ch $channels xo $out_x {
    set x0 [expr {$xo - $out_offset}]
    set col($ch) $x0
    set x [expr {$x0 + $slot}]
    foreach n [list xls${ch}_na xls${ch}_nb xls${ch}_hold] {
        set cx($n) [expr {$x + [half_width $n]}]
        set x [expr {$x + 2 * [half_width $n] + $gap}]
    }
    set right_a $x
    set x [expr {$x0 + $slot}]
    foreach n [list xls${ch}_pa xls${ch}_pb] {
        set cx($n) [expr {$x + [half_width $n]}]
        set x [expr {$x + 2 * [half_width $n] + $gap}]
    }
    set right_b $x
    set x [expr {$x0 + $slot}]
    set riser($ch,out) [expr {$x0 + $slot / 2.0}]
    set rev [lreverse $stages($ch)]
    foreach st $rev driven [lrange $rev 1 end] {
        set sw [expr {max([half_width xd${ch}${st}_n], [half_width xd${ch}${st}_p])}]
        set cx(xd${ch}${st}_n) [expr {$x + $sw}]
        set cx(xd${ch}${st}_p) [expr {$x + $sw}]
        set x [expr {$x + 2 * $sw + $slot}]
        if {$driven ne ""} { set riser($ch,$driven) [expr {$x - $slot / 2.0}] }
    }
    set right_c [expr {$x - $slot + $gap}]
    set riser($ch,lsb) [expr {max($right_a, $right_b, $right_c) + $slot / 2.0 - $gap}]
    set riser($ch,ls) [expr {$x0 + $slot / 2.0}]
    set col_right($ch) [expr {$riser($ch,lsb) + $slot / 2.0}]
    set x_det [expr {$col_right($ch) + 3.0}]
}

# detector columns
set x [expr {$x_det + $slot}]
set riser(det,hold) [expr {$x_det + $slot / 2.0}]
set sw [expr {max([half_width xhold_bn], [half_width xhold_bp])}]
set cx(xhold_bn) [expr {$x + $sw}]
set cx(xhold_bp) [expr {$x + $sw}]
set x [expr {$x + 2 * $sw + $slot}]
set riser(det,detect_b) [expr {$x - $slot / 2.0}]
set sw [expr {max([half_width xhold_an], [half_width xhold_ap])}]
set cx(xhold_an) [expr {$x + $sw}]
set cx(xhold_ap) [expr {$x + $sw}]
set x [expr {$x + 2 * $sw + $slot}]
set riser(det,detect) [expr {$x - $slot / 2.0}]

# detector: pull-down pair in row a, pull-up chain and hysteresis switch in row d, then the
# ready devices, whose vddl riser stands between the pull-down pair and the bleed device
set xa $x
foreach n {xdetect_n1 xdetect_n2} {
    set cx($n) [expr {$xa + [half_width $n]}]
    set xa [expr {$xa + 2 * [half_width $n] + $gap}]
}
set riser(det,vddl) [expr {$xa - $gap + $slot / 2.0}]
set xa [expr {$xa - $gap + $slot}]
foreach n {xready_bleed xready_hold} {
    set cx($n) [expr {$xa + [half_width $n]}]
    set xa [expr {$xa + 2 * [half_width $n] + $gap}]
}
set cx(xready_pass) [expr {$riser(det,vddl) + $slot / 2.0 + [half_width xready_pass]}]
set xd $x
foreach n {xdetect_p1 xdetect_p2 xdetect_p3 xhyst_switch} {
    set cx($n) [expr {$xd + [half_width $n]}]
    set xd [expr {$xd + 2 * [half_width $n] + $gap}]
}
set x [expr {max($xa, $xd) - $gap + $slot}]
set riser(det,ready) [expr {$x - $slot / 2.0}]
set x_band [expr {$x + 1.0 - 1.5}]

# power-on column right of the detector: the clear and hold nfets in row c, the coupling
# capacitor above them in row d, in a well of its own 2.1 um clear of the band's well (nwell.8)
set x [expr {$x + 1.5}]
set riser(por,vddl) [expr {$x + $slot / 2.0}]
set x [expr {$x + $slot}]
set cx(xpor_clear) [expr {$x + [half_width xpor_clear]}]
set x [expr {$x + 2 * [half_width xpor_clear] + $slot}]
set riser(por,por) [expr {$x - $slot / 2.0}]
set cx(xpor_hold) [expr {$x + [half_width xpor_hold]}]
set x [expr {$x + 2 * [half_width xpor_hold] + $slot}]
set riser(por,detect_b) [expr {$x - $slot / 2.0}]
set x_cap0 [expr {$x_band + 2.1 + [get xpor_cap well]}]
set cx(xpor_cap) [expr {$x_cap0 + [half_width xpor_cap] - [get xpor_cap well]}]
set x [expr {max($x, $cx(xpor_cap) + [half_width xpor_cap]) + $slot / 2.0}]
set riser(por,vin) $x
set x_right [expr {$x + $slot / 2.0 + 1.0}]
lappend row_c xpor_clear xpor_hold
lappend row_d xpor_cap

# rows
set y_ga [gate_line $row_a [expr {$y_hold + 1.0}]]
foreach n $row_a { place $n $cx($n) [expr {$y_ga - [bar_rel $n]}] }
set rail_a [expr {[row_top $row_a] + 0.2}]

set y_gb [gate_line $row_b [expr {$rail_a + $rail_h + 0.5}]]
foreach n $row_b {
    if {[get $n side] eq "s"} { place $n $cx($n) [expr {$y_gb - [bar_rel $n]}] }
}
foreach ch $channels {
    # mirrored pfet, ring level with its partner
    place xls${ch}_pb $cx(xls${ch}_pb) [get xls${ch}_pa cy]
}
set rail_b [expr {[row_top $row_b] - 0.33 + 0.2}]

set y_gc [gate_line $row_c [expr {$rail_b + $rail_h + 1.2}]]
foreach n $row_c { place $n $cx($n) [expr {$y_gc - [bar_rel $n]}] }
set rail_c [expr {[row_top $row_c] + 0.2}]

set y_gd [gate_line $row_d [expr {$rail_c + $rail_h + 0.5}]]
foreach n $row_d { place $n $cx($n) [expr {$y_gd - [bar_rel $n]}] }
set rail_d [expr {[row_top $row_d] - 0.33 + 0.2}]
set y_jog [expr {$rail_d + $rail_h + 1.0}]
set y_top [expr {$y_jog + 1.5}]

set x_left [expr {$col(1) - 4.0}]

# rails
foreach {names y} [list $row_a $rail_a $row_b $rail_b $row_c $rail_c $row_d $rail_d] {
    rect m1 $x_left $y $x_right [expr {$y + $rail_h}]
    foreach n $names { if {$n ne "xpor_cap"} { to_rail $n $y } }
}
foreach names [list $row_b $row_d] {
    set y1 1e9
    set y2 -1e9
    foreach n $names {
        lassign [get $n ring] rx1 ry1 rx2 ry2
        set y1 [expr {min($y1, [get $n cy] + $ry1 - 0.475)}]
        set y2 [expr {max($y2, [get $n cy] + $ry2 + 0.475)}]
    }
    rect nwell [expr {$col(1) + 0.5}] $y1 $x_band $y2
}
rect m1 $x_left [expr {$y_row - 0.24}] $x_right [expr {$y_row + 0.24}]
rect m1 $x_left [expr {$y_row + 2.48}] $x_right [expr {$y_row + 2.96}]

# supply straps, via arrays onto the 1 um rails
set strap_x {}
foreach ch $channels { lappend strap_x $col($ch) }
lappend strap_x $x_det
foreach x0 $strap_x {
    set xv [expr {$x0 - 2.6}]
    set xi [expr {$x0 - 1.0}]
    vwire m3 $xv [expr {$y_row - 0.3}] [expr {$rail_c + $rail_h}] 1.0
    vwire m3 $xi [expr {$rail_b}] [expr {$rail_d + $rail_h}] 1.0
    via [expr {$xv - 0.3}] $y_row m1 m3
    via [expr {$xv + 0.3}] $y_row m1 m3
    foreach {x y} [list $xv [expr {$rail_a + $rail_h / 2}] $xv [expr {$rail_c + $rail_h / 2}] \
                       $xi [expr {$rail_b + $rail_h / 2}] $xi [expr {$rail_d + $rail_h / 2}]] {
        rect m2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect via1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect via2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

# channel wiring
set hold_x {}
foreach ch $channels {
    set na xls${ch}_na
    set nb xls${ch}_nb
    set ho xls${ch}_hold
    set pa xls${ch}_pa
    set pb xls${ch}_pb

    # level shifter
    set r $riser($ch,ls)
    strap_to $na $r
    strap_to $pa $r
    gate_to $pb $r
    vwire m3 $r [strap_y $na] [bar_y $pb] $riser_w

    set r $riser($ch,lsb)
    strap_to $nb $r
    strap_to $ho $r
    strap_to $pb $r
    gate_to $pa $r
    set first [lindex $stages($ch) 0]
    gate_to xd${ch}${first}_n $r
    gate_to xd${ch}${first}_p $r
    vwire m3 $r [strap_y $nb] [bar_y xd${ch}${first}_p] $riser_w

    # hold gate from the hold line
    set xh [bar_x $ho]
    lappend hold_x $xh
    via $xh [bar_y $ho] m1 m2
    vwire m2 $xh [expr {$y_hold - 0.2}] [bar_y $ho] 0.32

    # driver stages
    set list $stages($ch)
    foreach st [lrange $list 0 end-1] next [lrange $list 1 end] {
        set r $riser($ch,$st)
        strap_to xd${ch}${st}_n $r
        strap_to xd${ch}${st}_p $r
        gate_to xd${ch}${next}_n $r
        gate_to xd${ch}${next}_p $r
        vwire m3 $r [bar_y xd${ch}${next}_n] [strap_y xd${ch}${st}_p] $riser_w
    }
    set r $riser($ch,out)
    set last [lindex $list end]
    strap_to xd${ch}${last}_n $r
    strap_to xd${ch}${last}_p $r
    vwire m3 $r [strap_y xd${ch}${last}_n] $y_jog $riser_w
    via $r $y_jog m2 m3
}

# output jogs and pins at the top edge
foreach ch $channels xo $out_x {
    set r $riser($ch,out)
    hwire m2 $y_jog $r $xo 0.5
    vwire m2 $xo [expr {$y_jog - 0.25}] $y_top 0.5
}

# hold line, on to the ready pull-down
set xh [lindex $hold_x 0]
set xr [bar_x xready_hold]
hwire m2 $y_hold [expr {$xh - 0.16}] [expr {$xr + 0.16}] 0.4
via $xr [bar_y xready_hold] m1 m2
vwire m2 $xr [expr {$y_hold - 0.2}] [bar_y xready_hold] 0.32

# detector and hold buffer
set r $riser(det,hold)
via $r $y_hold m2 m3
strap_to xhold_bn $r
strap_to xhold_bp $r
vwire m3 $r $y_hold [strap_y xhold_bp] $riser_w

set r $riser(det,detect_b)
gate_to xhold_bn $r
gate_to xhold_bp $r
strap_to xhold_an $r
strap_to xhold_ap $r
gate_to xready_pass $r
gate_to xhyst_switch $r
vwire m3 $r [bar_y xhold_bn] [bar_y xhyst_switch] $riser_w

set r $riser(det,detect)
gate_to xhold_an $r
gate_to xhold_ap $r
lassign [get xdetect_n1 drains] xd1
hwire m2 [strap_y xdetect_n1] $r $xd1 0.38
via $r [strap_y xdetect_n1] m2 m3
strap_to xdetect_p1 $r
vwire m3 $r [bar_y xhold_an] [strap_y xdetect_p1] $riser_w

# detector stack middle node
lassign [get xdetect_n1 sources] xs1
lassign [get xdetect_n2 drains] xd2
hwire m2 [strap_y xdetect_n1] $xs1 $xd2 0.38

# pull-up chain: detect_a on met2, detect_p on met2 over the long pfet's rail-side source to
# the switch, and the switch back to detect_a on met3
set ys [strap_y xdetect_p1]
lassign [get xdetect_p1 sources] xa
lassign [get xdetect_p2 drains] xb
hwire m2 $ys $xa $xb 0.38
lassign [get xdetect_p2 sources] xp
lassign [get xhyst_switch drains] xq
hwire m2 $ys $xp $xq 0.38
lassign [get xhyst_switch sources] xs
via $xb $ys m2 m3
via $xs $ys m2 m3
hwire m3 $ys $xb $xs 0.5

# pull-up gates on the ground rail below them
foreach n {xdetect_p1 xdetect_p2 xdetect_p3} {
    vwire m1 [bar_x $n] [expr {$rail_c + $rail_h - 0.1}] [bar_y $n] 0.3
}

set r $riser(det,vddl)
via $r [expr {$y_row + 2.72}] m1 m3
gate_to xdetect_n2 $r
lassign [get xdetect_n1 bar] x1 x2 yb
via [expr {$x2 - 0.16}] $yb m1 m2
lassign [get xdetect_n2 bar] x1 x2n yb
hwire m2 $yb [expr {$x2 - 0.16}] [expr {$x2n - 0.16}] 0.32
gate_to xready_bleed $r
strap_to xready_pass $r
vwire m3 $r [expr {$y_row + 2.72}] [strap_y xready_pass] $riser_w

# power-on assist: vddl clears por; vin couples por up while vddl is missing and por pulls
# detect_b low, which holds every switch off ahead of the slow detector node
set r $riser(por,vddl)
via $r [expr {$y_row + 2.72}] m1 m3
gate_to xpor_clear $r
vwire m3 $r [expr {$y_row + 2.72}] [bar_y xpor_clear] $riser_w

set r $riser(por,por)
strap_to xpor_clear $r
gate_to xpor_hold $r
strap_to xpor_cap $r
vwire m3 $r [bar_y xpor_hold] [strap_y xpor_cap] $riser_w
# the capacitor's well joins its source and drain strap
lassign [get xpor_cap drains] xw
vwire m1 $xw [strap_y xpor_cap] [expr {[get xpor_cap top] - 0.1}] 0.26

set r $riser(por,detect_b)
strap_to xpor_hold $r
set y_db [expr {$rail_c + $rail_h / 2.0}]
vwire m3 $r [strap_y xpor_hold] $y_db $riser_w
via $r $y_db m2 m3
hwire m2 $y_db $riser(det,detect_b) $r 0.32
via $riser(det,detect_b) $y_db m2 m3

set r $riser(por,vin)
gate_to xpor_cap $r
set y_vin [expr {$rail_d + $rail_h / 2.0}]
vwire m3 $r [bar_y xpor_cap] $y_vin $riser_w
via $r $y_vin m1 m3

# ready
set r $riser(det,ready)
strap_to xready_bleed $r
strap_to xready_hold $r
lassign [get xready_pass sources] xs
hwire m2 [strap_y xready_pass] [expr {$xs - 0.13}] $r 0.38
via $r [strap_y xready_pass] m2 m3
set y_ready [expr {$y_row + 1.19}]
vwire m3 $r $y_ready [strap_y xready_pass] $riser_w
sc_cell tapvpwrvgnd_1 tap_ready [expr {$r - 0.69}]
sc_cell buf_2 xready_buf [expr {$r - 0.23}]
via $r $y_ready li m3
set x_ready [expr {$r - 0.23 + 1.145}]
via $x_ready [expr {$y_row + 1.87}] li m2
vwire m2 $x_ready 0 [expr {$y_row + 1.87}] 0.4
set pin(ready) [list $x_ready 0.2 m2]

# decoupling capacitor left of the rails: gate bar to the vin rail, every source and drain and
# the guard ring to the ground rail
set x_cap [expr {$x_left - 2.0}]
place xdecap [expr {$x_cap - [half_width xdecap]}] [expr {10.5 - [bar_rel xdecap]}]
lassign [get xdecap bar] x1 x2 yb
lassign [get xdecap ring] rx1 ry1 rx2 ry2
set ring_top [get xdecap top]
hwire m1 $yb [expr {$x2 - 0.2}] [expr {$x_cap + 0.3}] 0.32
vwire m1 $x_cap [expr {$yb - 0.16}] [expr {$rail_b + $rail_h}] 0.6
rect m1 [expr {$x_cap - 0.3}] $rail_b $x_left [expr {$rail_b + $rail_h}]
lassign [get xdecap drains] xd
lassign [get xdecap strap] sx1 sx2 ys sh
vwire m2 $xd $ys [expr {$ring_top - 0.2}] 0.32
via $xd [expr {$ring_top - 0.2}] m1 m2
set x_gnd [expr {$x_cap + 1.2}]
rect m1 [expr {[get xdecap cx] + $rx2 - 1.0}] [expr {$ring_top - 0.4}] [expr {$x_gnd + 0.3}] $ring_top
vwire m1 $x_gnd $rail_c $ring_top 0.6
rect m1 $x_gnd $rail_c $x_left [expr {$rail_c + $rail_h}]

# input cells
set y_a [expr {$y_row + 1.19}]
foreach ch $channels {
    set xin [bar_x xls${ch}_na]
    set xinb [bar_x xls${ch}_nb]
    if {$ch eq "3"} {
        set s [expr {$xin - 2.53}]
        sc_cell tapvpwrvgnd_1 tap_${ch} $s
        sc_cell inv_1 xsoft_inv [expr {$s + 0.46}]
        sc_cell inv_2 xin${ch}_inv [expr {$s + 1.84}]
        sc_cell nand2_2 xin${ch} [expr {$s + 3.22}]
        set s_inv [expr {$s + 1.84}]
        set s_nand [expr {$s + 3.22}]

        # soft inverter
        set soft_a [expr {$s + 0.905}]
        via $soft_a $y_a li m2
        set x1 [expr {$s + 1.365}]
        set x2 [expr {$s_nand + 0.695}]
        via $x1 [expr {$y_row + 1.45}] li m1
        vwire m1 $x1 [expr {$y_row + 1.45}] [expr {$y_row + 2.0}] 0.26
        hwire m1 [expr {$y_row + 2.0}] [expr {$x1 - 0.13}] [expr {$x2 + 0.13}] 0.26
        vwire m1 $x2 $y_a [expr {$y_row + 2.0}] 0.26
        via $x2 $y_a li m1
    } else {
        set s [expr {$xin - 1.15}]
        sc_cell tapvpwrvgnd_1 tap_${ch} $s
        sc_cell inv_2 xin${ch}_inv [expr {$s + 0.46}]
        sc_cell nand2_2 xin${ch} [expr {$s + 1.84}]
        set s_inv [expr {$s + 0.46}]
        set s_nand [expr {$s + 1.84}]

        # b input tied to vddl
        set x2 [expr {$s_nand + 0.695}]
        via $x2 $y_a li m1
        vwire m1 $x2 $y_a [expr {$y_row + 2.5}] 0.26
    }
    set phase_a($ch) [expr {$s_nand + 1.615}]

    # nand output to inverter and level shifter
    set xa [expr {$s_inv + 0.23}]
    set xy [expr {$s_nand + 2.075}]
    set yw [expr {$y_row + 0.6}]
    via $xa $y_a li m1
    vwire m1 $xa $yw $y_a 0.26
    via $xy [expr {$y_row + 0.85}] li m1
    vwire m1 $xy $yw [expr {$y_row + 0.85}] 0.26
    hwire m1 $yw [expr {$xa - 0.13}] [expr {$xinb + 0.16}] 0.26
    via $xinb $yw m1 m3
    vwire m3 $xinb $yw [bar_y xls${ch}_nb] $riser_w
    via $xinb [bar_y xls${ch}_nb] m1 m3

    # inverter output to level shifter
    set yi [expr {$y_row + 1.45}]
    via $xin $yi li m3
    vwire m3 $xin $yi [bar_y xls${ch}_na] $riser_w
    via $xin [bar_y xls${ch}_na] m1 m3
}

# load twin on ph1
set s [expr {($col_right(1) + $col(3)) / 2.0 - 8.0}]
sc_cell tapvpwrvgnd_1 tap_twin $s
sc_cell nand2_2 xin_twin [expr {$s + 0.46}]
set x2 [expr {$s + 0.46 + 0.695}]
via $x2 $y_a li m1
vwire m1 $x2 [expr {$y_row + 0.2}] $y_a 0.26
set phase_a(twin) [expr {$s + 0.46 + 1.615}]

# ph1 and ph2 are matched, with one pin, one met3 line and three met2 drops each.
# ph2 runs one track higher, so its g4 drop starts two tracks lower to give both the same met2 length.
set x_ph1 $pin_x
set x_ph2 [expr {$pin_x + $pin_pitch}]
set x_soft [expr {$pin_x - $pin_pitch}]
foreach {net y_bus x_pin drops} [list ph1 $y_ph1 $x_ph1 {1 twin 2} ph2 $y_ph2 $x_ph2 {3 3s 4}] {
    set xs {}
    foreach d $drops { lappend xs $phase_a($d) }
    set xs [lsort -real $xs]
    hwire m3 $y_bus [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.5
    vwire m2 $x_pin 0 $y_bus 0.4
    via $x_pin $y_bus m2 m3
    foreach d $drops {
        set xd $phase_a($d)
        set y0 $y_bus
        if {$d eq "4"} { set y0 [expr {$y_bus - 2 * ($y_ph2 - $y_ph1)}] }
        via $xd $y_bus m2 m3
        vwire m2 $xd $y0 $y_a 0.3
        via $xd $y_a li m2
    }
    set pin($net) [list $x_pin 0.2 m2]
}

# soft line
hwire m3 $y_soft [expr {$soft_a - 0.25}] [expr {$x_soft + 0.25}] 0.5
vwire m2 $x_soft 0 $y_soft 0.4
via $x_soft $y_soft m2 m3
via $soft_a $y_soft m2 m3
vwire m2 $soft_a $y_soft $y_a 0.3
set pin(soft) [list $x_soft 0.2 m2]

# ports
foreach ch $channels xo $out_x { set pin(g$ch) [list $xo [expr {$y_top - 0.2}] m2] }
set pin(vin) [list [expr {$x_left + 0.5}] [expr {$rail_b + $rail_h / 2}] m1]
set pin(vddl) [list [expr {$x_left + 0.5}] [expr {$y_row + 2.72}] m1]
set pin(vss) [list [expr {$x_left + 0.5}] $y_row m1]
set index 1
foreach net {vin vddl vss ph1 ph2 soft g1 g2 g3 g3s g4 ready} {
    lassign $pin($net) x y layer
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

select top cell
puts "bbox [box values]"
file mkdir build/layout
gds write build/layout/gate_driver.gds
foreach def [cellname list allcells] {
    if {$def eq "gate_driver" || [string match sky130_fd_pr__* $def]} {
        cellname filepath $def build/layout
        load $def
        save
    }
}
quit -noprompt
