# SIZES (um)
set var_l 0.5
set main_pair {86.4 18}                      ;# total width, fingers
set band_units {{17.3 4} {14.5 4} {15.4 4} {18.7 4} {15.4 4} {16.0 4} {19.2 4}}
set coupling_w 13.5
set coupling_count 2
set gate_res_l 20
set park_res_l {10.5 7.3 2.2}                 ;# vdd-park, park-gbias, gbias-vss
set park_cap_w 10
set switch_n_w 2
set switch_p_w 4
set inverter_n_w 1
set inverter_p_w 2

# FLOOR PLAN (um)
set column_pitch 19.5
set rail {u -3.6 vctrl -4.5 park -5.4 vss -6.3 vdd -7.2 t 3.6 tb 4.5}

load varactor_bank -force
snap internal

# HELPERS
proc snapped {value} { return [expr {round($value * 200) / 200.0}] }
proc snapped_up {value} { return [expr {ceil($value * 200 - 1e-6) / 200.0}] }

proc draw {layer x1 y1 x2 y2} {
    set xa [snapped [expr {min($x1, $x2)}]]
    set xb [snapped [expr {max($x1, $x2)}]]
    set ya [snapped [expr {min($y1, $y2)}]]
    set yb [snapped [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc draw_square {layer x y size} {
    set h [expr {$size / 2.0}]
    draw $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via_m1m2 {x y} {
    draw_square via1 $x $y 0.26
    draw m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    draw m2 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
}

proc via_m2m3 {x y} {
    draw_square via2 $x $y 0.28
    draw_square m2 $x $y 0.4
    draw_square m3 $x $y 0.36
}

proc via_m1m3 {x y} {
    draw_square via1 $x $y 0.26
    draw_square m1 $x $y 0.38
    via_m2m3 $x $y
}

proc via_m3m4 {x y} {
    draw_square via3 $x $y 0.32
    draw_square m3 $x $y 0.4
    draw_square m4 $x $y 0.4
}

# Guard ring contact at (x, y) dropped on metal1 to a rail
proc ring_tie {x y rail_y} {
    draw_square mcon $x $y 0.17
    draw m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    vline m1 $x $y $rail_y 0.115
    via_m1m2 $x $rail_y
}

proc hline {layer y x1 x2 {half 0.2}} { draw $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vline {layer x y1 y2 {half 0.15}} { draw $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# Build one kit device far from the cell, keep its definition and drop the use.
proc make_device {key args} {
    global cell
    if {[info exists cell($key)]} { return }
    set before [cellname list children varactor_bank]
    box 1000um 1000um 1000um 1000um
    eval magic::gencell $args
    foreach name [cellname list children varactor_bank] {
        if {[lsearch $before $name] < 0} { set cell($key) $name }
    }
    select cell [lindex $args 1]
    delete
}

proc put {key x y {orient ""}} {
    global cell
    set x [snapped $x]
    set y [snapped $y]
    if {$orient eq ""} {
        getcell $cell($key) child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell($key) $orient child 0 0 parent ${x}um ${y}um
    }
    select clear
}

# Point on either half: s = 1 for the tp side, -1 for the tn side.
proc side {s y} { return [expr {$s * $y}] }

# DEVICES
proc mos {key model w nf l} {
    make_device $key sky130::sky130_fd_pr__$model tmp_$key w $w l $l nf $nf guard 1 botc 0
}

set main_w [snapped [expr {[lindex $main_pair 0] / double([lindex $main_pair 1])}]]
mos main pfet_01v8_lvt $main_w [lindex $main_pair 1] $var_l
set index 0
foreach unit $band_units {
    incr index
    set unit_w($index) [snapped [expr {[lindex $unit 0] / double([lindex $unit 1])}]]
    set unit_nf($index) [lindex $unit 1]
    mos unit$index pfet_01v8_lvt $unit_w($index) $unit_nf($index) $var_l
}
mos switch_n nfet_01v8 $switch_n_w 1 0.15
mos switch_p pfet_01v8 $switch_p_w 1 0.15
mos inverter_n nfet_01v8 $inverter_n_w 1 0.15
mos inverter_p pfet_01v8 $inverter_p_w 1 0.15
make_device coupling sky130::sky130_fd_pr__cap_mim_m3_1 tmp_cc w $coupling_w l $coupling_w
make_device park_cap sky130::sky130_fd_pr__cap_mim_m3_1 tmp_cp w $park_cap_w l $park_cap_w
make_device gate_res sky130::sky130_fd_pr__res_high_po_0p35 tmp_rg l $gate_res_l guard 1
foreach key {rp1 rp2 rp3} length $park_res_l {
    make_device $key sky130::sky130_fd_pr__res_high_po_0p35 tmp_$key l $length guard 1
}

# Gencell outlines, from the kit's generators: a pfet in its n-well is w/2 + 0.92 high from its
# centre, an nfet in its p-tap ring w/2 + 0.84, and either is nf (l + 0.29) / 2 + 0.835 (pfet)
# or + 0.78 (nfet) wide. Diffusion sits 0.18 (pfet) or 0.155 (nfet) below the centre line.
proc mos_geometry {type w nf l} {
    set pitch [expr {$l + 0.29}]
    if {$type eq "p"} { set drop 0.18; set outline [snapped_up [expr {$w / 2.0 + 0.92}]]; set ring_in 0.18 } \
    else { set drop 0.155; set outline [snapped_up [expr {$w / 2.0 + 0.84}]]; set ring_in 0.125 }
    set diff_top [expr {$w / 2.0 - $drop}]
    set diff_bot [expr {-$w / 2.0 - $drop}]
    set half_x [expr {$nf * $pitch / 2.0 + ($type eq "p" ? 0.835 : 0.78)}]
    return [list pitch $pitch diff_top $diff_top diff_bot $diff_bot outline $outline ring_in $ring_in half_x $half_x]
}

# VARACTOR WIRING
# Gates strapped across their top contacts and lifted to the gate bus, source, drain and ring
# joined by one bar on the other side, which carries the well net on metal3.
proc varactor {key w nf x y s bus_y well_x} {
    global var_l
    array set g [mos_geometry p $w $nf $var_l]
    put $key $x [side $s $y] [expr {$s < 0 ? "v" : ""}]

    set pad_lo [expr {$y + $g(diff_top) + 0.205}]
    set pad_hi [expr {$y + $g(diff_top) + 0.435}]
    set first [expr {$x - $nf * $g(pitch) / 2.0 + $g(pitch) / 2.0 - $var_l / 2.0 + 0.02}]
    set last [expr {$x + $nf * $g(pitch) / 2.0 - $g(pitch) / 2.0 + $var_l / 2.0 - 0.02}]
    draw m1 $first [side $s $pad_lo] $last [side $s $pad_hi]
    draw m1 [expr {$x - 0.3}] [side $s $pad_lo] [expr {$x + 0.3}] [side $s [expr {$bus_y + 0.19}]]
    via_m1m2 $x [side $s $bus_y]

    set ring_lo [expr {$y - $g(outline) + $g(ring_in)}]
    set bar_hi [expr {$y + $g(diff_bot) + 0.1}]
    set strips [expr {$nf * $g(pitch) / 2.0 + 0.115}]
    draw m1 [expr {$x - $strips}] [side $s [expr {$ring_lo - 0.06}]] [expr {$x + $strips}] [side $s $bar_hi]
    for {set cx [expr {$x - $strips + 0.3}]} {$cx < $x + $strips - 0.2} {set cx [expr {$cx + 1.0}]} {
        draw mcon $cx [side $s $ring_lo] [expr {$cx + 0.17}] [side $s [expr {$ring_lo + 0.17}]]
    }
    set bar_mid [expr {($ring_lo + $bar_hi) / 2.0}]
    via_m1m3 $well_x [side $s $bar_mid]
    return $bar_mid
}

# SWITCH WIRING
# Device centre on y = 0 with its gate contact up: the gate is lifted to gate_rail, the left
# diffusion dropped to left_rail, the right one to right_rail, and the ring to ring_rail.
proc pass_switch {key type w x gate_rail left_rail right_rail ring_rail} {
    global rail
    array set r $rail
    array set g [mos_geometry $type $w 1 0.15]
    put $key $x 0

    set pad_lo [expr {$g(diff_top) + 0.16}]
    draw m1 [expr {$x - 0.145}] $pad_lo [expr {$x + 0.145}] [expr {$r($gate_rail) + 0.19}]
    via_m1m2 $x $r($gate_rail)

    foreach side {-1 1} target [list $left_rail $right_rail] {
        set sx [expr {$x + $side * 0.22}]
        vline m1 $sx [expr {$r($target) - 0.19}] [expr {$g(diff_bot) + 0.05}] 0.115
        via_m1m2 $sx $r($target)
    }

    set ring_lo [expr {-$g(outline) + $g(ring_in)}]
    set rx [expr {$x - $g(half_x) + $g(ring_in) + 0.085}]
    ring_tie $rx [expr {$ring_lo + 0.085}] $r($ring_rail)
}

array set r $rail
set main_geometry [mos_geometry p $main_w [lindex $main_pair 1] $var_l]
set tallest [dict get $main_geometry outline]
foreach index {1 2 3 4 5 6 7} {
    set tallest [expr {max($tallest, [dict get [mos_geometry p $unit_w($index) $unit_nf($index) $var_l] outline])}]
}
set var_y [expr {8.6 + $tallest}]
set gate_bus_y [expr {$var_y + $tallest + 0.9}]

# COUPLING CAPACITORS AND TANK BUSES
set mim_half [expr {$coupling_w / 2.0 + 1.08}]
set mim_y [expr {$gate_bus_y + 1.2 + $coupling_w / 2.0 + 0.35}]
set mim_pitch [expr {2 * $mim_half + 2.0}]
set main_x0 [expr {$coupling_count * $mim_pitch + 1.0}]
set left 0
foreach s {1 -1} bus {tp tn} {
    for {set i 0} {$i < $coupling_count} {incr i} {
        set cx [expr {$mim_half + 0.5 + $i * $mim_pitch}]
        put coupling $cx [side $s $mim_y] [expr {$s < 0 ? "v" : ""}]

        # Top plate up to the tank bus
        set top_l [expr {$cx - $coupling_w / 2.0 - 0.685}]
        set top_r [expr {$cx + $coupling_w / 2.0 - 0.775}]
        set plate_top [expr {$mim_y + $coupling_w / 2.0 - 0.4}]
        draw m4 $top_l [side $s $plate_top] $top_r [side $s [expr {$mim_y + $coupling_w / 2.0 + 1.6}]]

        # Bottom plate down to the gate bus
        set bottom [expr {$mim_y - $coupling_w / 2.0 - 0.35}]
        draw m3 [expr {$cx - 1.0}] [side $s [expr {$gate_bus_y - 0.2}]] [expr {$cx + 1.0}] [side $s [expr {$bottom + 0.6}]]
        foreach dx {-0.6 0 0.6} { via_m2m3 [expr {$cx + $dx}] [side $s $gate_bus_y] }
    }
    set bus_lo [expr {$mim_y + $coupling_w / 2.0 + 1.0}]
    set bus_hi [expr {$bus_lo + 4.0}]
    set bus_r [expr {$cx + $coupling_w / 2.0 - 0.775}]
    draw m4 $left [side $s $bus_lo] $bus_r [side $s $bus_hi]
    draw m5 $left [side $s $bus_lo] $bus_r [side $s $bus_hi]
    for {set vx 1.0} {$vx < $bus_r - 1.5} {set vx [expr {$vx + 2.0}]} {
        draw_square via4 $vx [side $s [expr {($bus_lo + $bus_hi) / 2.0}]] 1.18
    }
    set tank_top($bus) [expr {$bus_hi}]
}

# MAIN PAIR
set main_x [expr {$main_x0 + [dict get $main_geometry half_x] + 0.6}]
foreach s {1 -1} {
    set main_bar [varactor main $main_w [lindex $main_pair 1] $main_x $var_y $s $gate_bus_y $main_x]
    vline m3 $main_x [side $s $main_bar] $r(vctrl) 0.2
}
via_m2m3 $main_x $r(vctrl)
set units_x0 [expr {$main_x + [dict get $main_geometry half_x] + 1.5}]

# BAND UNITS
foreach index {1 2 3 4 5 6 7} {
    set x0 [expr {$units_x0 + ($index - 1) * $column_pitch}]
    set xc [expr {$x0 + 9.0}]
    foreach s {1 -1} {
        set unit_bar($s) [varactor unit$index $unit_w($index) $unit_nf($index) $xc $var_y $s $gate_bus_y $xc]
    }
    vline m3 $xc [side -1 $unit_bar(-1)] $unit_bar(1) 0.2
    via_m2m3 $xc $r(u)

    pass_switch switch_n n $switch_n_w [expr {$x0 + 1.2}] t vctrl u vss
    pass_switch switch_p p $switch_p_w [expr {$x0 + 4.2}] tb vctrl u vdd
    pass_switch switch_n n $switch_n_w [expr {$x0 + 7.2}] tb park u vss
    pass_switch switch_p p $switch_p_w [expr {$x0 + 10.2}] t park u vdd
    pass_switch inverter_n n $inverter_n_w [expr {$x0 + 13.2}] t vss u vss
    pass_switch inverter_p p $inverter_p_w [expr {$x0 + 16.2}] t vdd u vdd

    # Unit node, inverter output and control line
    hline m2 $r(u) [expr {$x0 + 0.8}] [expr {$x0 + 10.9}]
    hline m2 $r(u) [expr {$x0 + 13.0}] [expr {$x0 + 16.7}]
    via_m2m3 [expr {$x0 + 14.7}] $r(u)
    vline m3 [expr {$x0 + 14.7}] $r(u) $r(tb)
    via_m2m3 [expr {$x0 + 14.7}] $r(tb)
    hline m2 $r(t) [expr {$x0 + 0.1}] [expr {$x0 + 16.7}]
    hline m2 $r(tb) [expr {$x0 + 3.8}] [expr {$x0 + 14.9}]
    via_m2m3 [expr {$x0 + 0.3}] $r(t)
    set control_x($index) [expr {$x0 + 0.3}]
}
set bias_x0 [expr {$units_x0 + 7 * $column_pitch}]

# GATE BIAS AND PARK DIVIDER
set res_x [expr {$bias_x0 + 1.5}]
set rg_y [expr {9.0 + $gate_res_l / 2.0 + 2.855}]
set rg_pad [expr {$gate_res_l / 2.0 + 1.0}]
foreach s {1 -1} {
    put gate_res $res_x [side $s $rg_y] [expr {$s < 0 ? "v" : ""}]
    via_m1m2 $res_x [side $s [expr {$rg_y + $rg_pad}]]
    vline m2 $res_x [side $s $gate_bus_y] [side $s [expr {$rg_y + $rg_pad}]] 0.2
    via_m1m3 $res_x [side $s [expr {$rg_y - $rg_pad}]]
    set ring_lo [expr {$rg_y - $gate_res_l / 2.0 - 2.73}]
    set rx [expr {$res_x - 0.74}]
    ring_tie $rx [side $s [expr {$ring_lo + 0.085}]] $r(vss)
}
vline m3 $res_x [expr {-$rg_y + $rg_pad}] [expr {$rg_y - $rg_pad}] 0.2
set gbias_y 2.6
via_m2m3 $res_x $gbias_y

# Divider: RP1 from vdd to park, RP2 from park to gbias, RP3 from gbias to vss
set rp_x1 [expr {$bias_x0 + 4.5}]
set rp_x2 [expr {$bias_x0 + 7.5}]
set rp_x3 [expr {$bias_x0 + 10.5}]
set l1 [lindex $park_res_l 0]
set l2 [lindex $park_res_l 1]
set l3 [lindex $park_res_l 2]
set rp_y1 [expr {$r(vdd) + 0.8 + $l1 / 2.0}]
set rp_y2 [expr {$r(park) + 0.8 + $l2 / 2.0}]
set rp_y3 [expr {$gbias_y - 0.8 - $l3 / 2.0}]
put rp1 $rp_x1 $rp_y1
put rp2 $rp_x2 $rp_y2
put rp3 $rp_x3 $rp_y3
foreach x [list $rp_x1 $rp_x2 $rp_x3] y [list $rp_y1 $rp_y2 $rp_y3] l [list $l1 $l2 $l3] {
    set ring_lo [expr {$y - $l / 2.0 - 2.73}]
    set rx [expr {$x - 0.74}]
    ring_tie $rx [expr {$ring_lo + 0.085}] $r(vss)
}
# Each contact pad is centred l/2 + 1.0 from the resistor centre and is 2.1 long
via_m1m2 $rp_x1 $r(vdd)
via_m1m3 $rp_x1 [expr {$rp_y1 + $l1 / 2.0 + 1.0}]
vline m3 $rp_x1 $r(park) [expr {$rp_y1 + $l1 / 2.0 + 1.0}] 0.2
via_m2m3 $rp_x1 $r(park)
via_m1m2 $rp_x2 $r(park)
via_m1m2 $rp_x2 [expr {$rp_y2 + $l2 / 2.0 + 1.0}]
vline m2 $rp_x2 $gbias_y [expr {$rp_y2 + $l2 / 2.0 + 1.0}] 0.2
via_m1m2 $rp_x3 [expr {$rp_y3 + $l3 / 2.0 + 1.0}]
vline m2 $rp_x3 $gbias_y [expr {$rp_y3 + $l3 / 2.0 + 1.0}] 0.2
via_m1m2 $rp_x3 [expr {$rp_y3 - $l3 / 2.0 - 1.0}]
vline m1 $rp_x3 $r(vss) [expr {$rp_y3 - $l3 / 2.0 - 1.0}] 0.13
via_m1m2 $rp_x3 $r(vss)
hline m2 $gbias_y $res_x $rp_x3

# Park capacitor: top plate to park through an m3 island, bottom plate to vss
set cp_x [expr {$bias_x0 + 20.0}]
set cp_y -12.0
put park_cap $cp_x $cp_y
set cp_half [expr {$park_cap_w / 2.0}]
draw m4 [expr {$cp_x - $cp_half - 3.8}] [expr {$cp_y - 1.0}] [expr {$cp_x - $cp_half + 1.0}] [expr {$cp_y + 1.0}]
via_m3m4 [expr {$cp_x - $cp_half - 3.2}] $cp_y
vline m3 [expr {$cp_x - $cp_half - 3.2}] $cp_y $r(park) 0.2
via_m2m3 [expr {$cp_x - $cp_half - 3.2}] $r(park)
draw m3 [expr {$cp_x - 1.0}] [expr {$cp_y + $cp_half - 0.5}] [expr {$cp_x + 1.0}] [expr {$r(vss) + 0.2}]
via_m2m3 $cp_x $r(vss)

# SHARED RAILS
hline m2 $r(vctrl) $left [expr {$bias_x0 - 0.5}]
hline m2 $r(park) [expr {$units_x0}] [expr {$cp_x + 0.5}]
hline m2 $r(vss) $left [expr {$cp_x + 0.5}]
hline m2 $r(vdd) $left [expr {$rp_x1 + 0.5}]
foreach s {1 -1} { hline m2 [side $s $gate_bus_y] 0.5 [expr {$res_x + 0.2}] }
foreach index {1 2 3 4 5 6 7} {
    vline m3 $control_x($index) [expr {-$tank_top(tn)}] $r(t) 0.2
}

# SUBSTRATE RING
# A p-tap ring on vss around the whole bank, 2 um outside everything drawn so far
select top cell
set outline [box values]
select clear
set ring_x1 [expr {[lindex $outline 0] / 200.0 - 2.0}]
set ring_y1 [expr {[lindex $outline 1] / 200.0 - 2.0}]
set ring_x2 [expr {[lindex $outline 2] / 200.0 + 2.0}]
set ring_y2 [expr {[lindex $outline 3] / 200.0 + 2.0}]
set ring_w 0.5
foreach {xa ya xb yb} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_w}] \
        $ring_x1 [expr {$ring_y2 - $ring_w}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_w}] $ring_y2 \
        [expr {$ring_x2 - $ring_w}] $ring_y1 $ring_x2 $ring_y2] {
    draw ptap $xa $ya $xb $yb
    draw li $xa $ya $xb $yb
}
set ring_mid [expr {$ring_w / 2.0}]
for {set x [expr {$ring_x1 + 1.0}]} {$x < $ring_x2 - 1.0} {set x [expr {$x + 2.0}]} {
    draw_square psc $x [expr {$ring_y1 + $ring_mid}] 0.17
    draw_square psc $x [expr {$ring_y2 - $ring_mid}] 0.17
}
for {set y [expr {$ring_y1 + 1.0}]} {$y < $ring_y2 - 1.0} {set y [expr {$y + 2.0}]} {
    draw_square psc [expr {$ring_x1 + $ring_mid}] $y 0.17
    draw_square psc [expr {$ring_x2 - $ring_mid}] $y 0.17
}

# Ring to the vss rail on its left side
set tie_x [expr {$ring_x1 + $ring_mid}]
draw_square mcon $tie_x $r(vss) 0.17
draw m1 [expr {$tie_x - 0.15}] [expr {$r(vss) - 0.2}] [expr {$tie_x + 0.15}] [expr {$r(vss) + 0.2}]
via_m1m2 $tie_x $r(vss)
hline m2 $r(vss) [expr {$tie_x - 0.2}] $left

# PORTS
proc make_port {name layer x1 y1 x2 y2} {
    draw $layer $x1 $y1 $x2 $y2
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $name c $layer
    port make
}
set bus_lo [expr {$tank_top(tp) - 4.0}]
make_port tp m4 $left $bus_lo 2.0 $tank_top(tp)
make_port tn m4 $left [expr {-$tank_top(tn)}] 2.0 [expr {-$tank_top(tn) + 4.0}]
make_port vctrl m2 $left [expr {$r(vctrl) - 0.2}] 1.0 [expr {$r(vctrl) + 0.2}]
foreach index {1 2 3 4 5 6 7} {
    set x $control_x($index)
    make_port t$index m3 [expr {$x - 0.2}] [expr {-$tank_top(tn)}] [expr {$x + 0.2}] [expr {-$tank_top(tn) + 0.6}]
}
make_port vdd m2 $left [expr {$r(vdd) - 0.2}] 1.0 [expr {$r(vdd) + 0.2}]
make_port vss m2 $left [expr {$r(vss) - 0.2}] 1.0 [expr {$r(vss) + 0.2}]

# Probed nets keep their names in the extracted netlist
foreach s {1 -1} name {gp gn} {
    box [snapped [expr {$main_x0 + 0.2}]]um [snapped [expr {$s * $gate_bus_y - 0.1}]]um [snapped [expr {$main_x0 + 0.6}]]um [snapped [expr {$s * $gate_bus_y + 0.1}]]um
    label $name c m2
}
box [snapped [expr {$units_x0 + 0.2}]]um [snapped [expr {$r(park) - 0.1}]]um [snapped [expr {$units_x0 + 0.6}]]um [snapped [expr {$r(park) + 0.1}]]um
label park c m2
box [snapped [expr {$res_x + 1.0}]]um [snapped [expr {$gbias_y - 0.1}]]um [snapped [expr {$res_x + 1.4}]]um [snapped [expr {$gbias_y + 0.1}]]um
label gbias c m2

select top cell
gds write build/layout/varactor_bank.gds
quit -noprompt
