# SIZES
set units {{b0 1} {b1 2} {b2 4} {t1 8} {t2 8} {t3 8} {t4 8} {t5 8} {t6 8} {t7 8}}
set cap_side 3.64        ;# unit MIM, one per LSB on each side and on the line
set switch_finger 3.5    ;# switch finger width, two fingers per LSB
set switch_length 0.15
set bias_length 25       ;# two segments in series make each 50 um bias resistor
set pullup_width 4
set pulldown_width 1
set pullup_length 0.35
set pulldown_length 0.15
set fixed_side 4.0       ;# CF1, CF2, trimmed on the extracted oscillator
set divider_device res_high_po_2p85
set divider_length 5
set divider_pitch 4.9
set divider_count 12
set vref_tap 7           ;# segments above vref
set vlow_tap 11          ;# segments above vlow
set decap_side 20
set decaps {{Cref1 vref} {Cref2 vref} {Clow vlow}}

# FLOORPLAN
set pitch 20.0           ;# unit columns
set first 12.0           ;# centre of the b0 column
set cap_pitch_x 5.5      ;# unit MIMs abut on their bottom plates
set cap_pitch_y 4.5      ;# keeps the MIM tops 0.86 um apart
set array_start 4.0      ;# array edge from the centre line
set bus_inner 36.0       ;# tank buses on met4 and met5
set bus_width 10.0
set bias_x1 7.6          ;# bias resistor segments, from the column centre
set bias_x2 10.0
set control_top -49.0    ;# line decaps and inverters below the tn bus
set pullup_y -51.6
set pulldown_y -57.2
set gate_y -55.0
set vss_rail {-68.5 -66.5}
set vref_rail {-70.5 -69.5}
set vlow_rail {-72.5 -71.5}
set port_y -79.0
set fixed_x 212.0
set divider_x 206.0
set divider_y -55.0
set decap_x 251.0        ;# beside the tank buses, above the divider
set decap_y 10.0
set right 310.0

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {device name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    move to [expr {[lindex $bounds 0] + $dx}]um [expr {[lindex $bounds 1] + $dy}]um
    select clear
}

# Unit MIM array: top plates joined by a met4 stub per column, which runs on to a bus or a link,
# and bottom plates abutting on met3. The cells sit 0.73 um right of the column, where their top plate is centred.
proc cap_array {name count xc y_edge direction stub_end} {
    global cap_side cap_pitch_x cap_pitch_y
    set columns [expr {$count >= 2 ? 2 : 1}]
    set rows [expr {$count / $columns}]
    set height [expr {$rows * $cap_pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set cx [expr {$xc + ($column - ($columns - 1) / 2.0) * $cap_pitch_x}]
        for {set row 0} {$row < $rows} {incr row} {
            set cy [expr {$y_edge + $direction * ($cap_pitch_y / 2.0 + $row * $cap_pitch_y)}]
            place sky130_fd_pr__cap_mim_m3_1 ${name}_${column}_${row} [expr {$cx + 0.73}] $cy w $cap_side l $cap_side
        }
        set inner [expr {$y_edge + $direction * $cap_pitch_y / 2.0}]
        set outer [expr {$y_edge + $direction * ($height - $cap_pitch_y / 2.0)}]
        rect metal4 [expr {$cx - 0.8}] [expr {min($inner, $outer, $stub_end)}] [expr {$cx + 0.8}] [expr {max($inner, $outer, $stub_end)}]
        rect metal4 [expr {$cx + 2.98}] [expr {min($inner, $outer) - 1.96}] [expr {$cx + 3.46}] [expr {max($inner, $outer) + 1.96}]
    }
    set half [expr {$columns * $cap_pitch_x / 2.0 + 0.73}]
    rect metal3 [expr {$xc - $half}] [expr {min($y_edge, $y_edge + $direction * $height)}] \
        [expr {$xc + $half}] [expr {max($y_edge, $y_edge + $direction * $height)}]
    return $half
}

proc via_stack {x y1 y2} {
    rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect via1 [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$y2 - 0.1}]
    rect metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect via2 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
}

load cap_bank -force
units microns
box 0 0 0 0

# UNITS
# Placed in order of weight; the p side above the centre line mirrors the n side below it.
set column 0
foreach unit $units {
    lassign $unit name weight
    set xc [expr {$first + $column * $pitch}]
    set fingers [expr {2 * $weight}]
    set half_switch [expr {0.24 * $fingers + 0.78}]

    # switch, strips alternate n, p, n from the left
    place sky130_fd_pr__nfet_01v8 M$name $xc 0 w $switch_finger l $switch_length nf $fingers
    set left [expr {$xc - 0.24 * $fingers}]
    set riser [expr {$xc + $half_switch + 0.5}]
    foreach {side sign} {p 1 n -1} {
        set y1 [expr {$sign > 0 ? 0.3 : -1.3}]
        set y2 [expr {$sign > 0 ? 1.3 : -0.3}]
        rect metal2 [expr {$left - 0.2}] $y1 [expr {$riser + 0.8}] $y2
        for {set strip [expr {$side eq "p" ? 1 : 0}]} {$strip <= $fingers} {incr strip 2} {
            set x [expr {$left + 0.48 * $strip}]
            rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
        }
        rect via2 [expr {$riser + 0.1}] [expr {$y1 + 0.1}] [expr {$riser + 0.7}] [expr {$y2 - 0.1}]
        rect metal3 $riser [expr {min($y1, $sign * 6.5)}] [expr {$riser + 0.8}] [expr {max($y2, $sign * 6.5)}]
    }

    # gate contacts joined on the left, where the line arrives
    set gate_x [expr {$xc - $half_switch - 1.2}]
    set pad1 [expr {$switch_finger / 2.0 + 0.16}]
    set pad2 [expr {$switch_finger / 2.0 + 0.39}]
    rect metal1 $gate_x $pad1 [expr {$xc + 0.24 * $fingers}] $pad2
    rect metal1 $gate_x -$pad2 [expr {$xc + 0.24 * $fingers}] -$pad1
    rect metal1 $gate_x -$pad2 [expr {$gate_x + 0.3}] $pad2
    set line_x [expr {$gate_x + 0.15}]
    rect via1 [expr {$line_x - 0.13}] -0.13 [expr {$line_x + 0.13}] 0.13
    rect metal2 [expr {$line_x - 0.2}] $port_y [expr {$line_x + 0.2}] 0.2

    # series MIMs to the tank buses
    cap_array C${name}p $weight $xc $array_start 1 $bus_inner
    cap_array C${name}n $weight $xc [expr {-$array_start}] -1 [expr {-$bus_inner}]

    # bias resistors, two segments a side joined at their outer ends
    set x1 [expr {$xc + $bias_x1}]
    set x2 [expr {$xc + $bias_x2}]
    set centre [expr {$array_start + $bias_length / 2.0 + 2.855}]
    foreach {side sign} {p 1 n -1} {
        place sky130_fd_pr__res_high_po_0p35 R${name}${side}1 $x1 [expr {$sign * $centre}] l $bias_length
        place sky130_fd_pr__res_high_po_0p35 R${name}${side}2 $x2 [expr {$sign * $centre}] l $bias_length
        set outer_pad [expr {$sign * ($centre + $bias_length / 2.0 - 0.05)}]
        rect metal1 [expr {$x1 - 0.125}] [expr {min($outer_pad, $outer_pad + $sign * 2.1)}] \
            [expr {$x2 + 0.125}] [expr {max($outer_pad, $outer_pad + $sign * 2.1)}]
        set link1 [expr {$sign * 5.2}]
        set link2 [expr {$sign * 6.5}]
        via_stack $x2 [expr {min($link1, $link2)}] [expr {max($link1, $link2)}]
        rect metal3 $xc [expr {min($link1, $link2)}] [expr {$x2 + 0.3}] [expr {max($link1, $link2)}]
        box [expr {$x2 - 1.0}]um [expr {min($link1, $link2)}]um [expr {$x2 - 0.6}]um [expr {max($link1, $link2)}]um
        label ${name}_${side} c metal3
    }

    # the bar node joins both inner resistor ends and runs down to the inverter
    set bar_x [expr {$x1}]
    rect metal1 [expr {$bar_x - 0.15}] -6.9 [expr {$bar_x + 0.15}] 6.9
    rect via1 [expr {$bar_x - 0.13}] -0.3 [expr {$bar_x + 0.13}] 0.3
    rect metal2 [expr {$bar_x - 0.2}] [expr {$pulldown_y - 0.5}] [expr {$bar_x + 0.2}] 0.4
    box [expr {$bar_x - 0.2}]um -20um [expr {$bar_x + 0.2}]um -19.6um
    label ${name}_bar c metal2

    # inverter between vref and vlow
    set inverter_x [expr {$bar_x - 0.32}]
    place sky130_fd_pr__pfet_01v8_lvt MP$name $inverter_x $pullup_y w $pullup_width l $pullup_length nf 1 viagl 100 viagr 100
    place sky130_fd_pr__nfet_01v8 MN$name $inverter_x $pulldown_y w $pulldown_width l $pulldown_length nf 1
    set pullup_pad [expr {$pullup_width / 2.0 + 0.205}]
    rect via1 [expr {$bar_x - 0.13}] [expr {$pullup_y - 0.4}] [expr {$bar_x + 0.13}] [expr {$pullup_y + 0.4}]
    rect via1 [expr {$bar_x - 0.13}] [expr {$pulldown_y - 0.4}] [expr {$bar_x + 0.13}] [expr {$pulldown_y + 0.4}]
    rect metal1 [expr {$inverter_x - 0.145}] [expr {$pulldown_y + 0.66}] [expr {$inverter_x + 0.145}] [expr {$pullup_y - $pullup_pad}]
    rect metal1 [expr {$line_x - 0.3}] [expr {$gate_y - 0.15}] [expr {$inverter_x + 0.145}] [expr {$gate_y + 0.15}]
    rect metal1 [expr {$line_x - 0.3}] [expr {$gate_y - 0.3}] [expr {$line_x + 0.3}] [expr {$gate_y + 0.3}]
    rect via1 [expr {$line_x - 0.13}] [expr {$gate_y - 0.13}] [expr {$line_x + 0.13}] [expr {$gate_y + 0.13}]
    rect metal1 [expr {$inverter_x - 0.145}] [expr {$pulldown_y - 1.0}] [expr {$inverter_x + 0.145}] [expr {$pulldown_y - 0.66}]
    rect metal1 [expr {$inverter_x - 0.155}] [expr {$pullup_y + $pullup_pad}] [expr {$inverter_x + 0.155}] [expr {$pullup_y + $pullup_pad + 0.35}]

    # pull-up source and well to vref, pull-down source to vlow
    rect metal1 [expr {$inverter_x - 1.0}] [expr {$pullup_y - 0.3}] [expr {$inverter_x - 0.205}] [expr {$pullup_y + 0.3}]
    set well_x [expr {$inverter_x - 1.6}]
    rect via1 [expr {$inverter_x - 0.75}] [expr {$pullup_y - 0.13}] [expr {$inverter_x - 0.49}] [expr {$pullup_y + 0.13}]
    rect metal2 [expr {$well_x - 0.2}] [expr {$pullup_y - 0.2}] [expr {$inverter_x - 0.42}] [expr {$pullup_y + 0.2}]
    rect metal2 [expr {$well_x - 0.2}] [lindex $vref_rail 0] [expr {$well_x + 0.2}] [expr {$pullup_y + 0.2}]
    rect via2 [expr {$well_x - 0.2}] [expr {[lindex $vref_rail 0] + 0.2}] [expr {$well_x + 0.2}] [expr {[lindex $vref_rail 1] - 0.2}]
    set source_x [expr {$inverter_x - 0.22}]
    rect via1 [expr {$source_x - 0.13}] [expr {$pulldown_y - 0.4}] [expr {$source_x + 0.13}] [expr {$pulldown_y + 0.1}]
    rect metal2 [expr {$source_x - 0.15}] [lindex $vlow_rail 0] [expr {$source_x + 0.15}] [expr {$pulldown_y + 0.1}]
    rect via2 [expr {$source_x - 0.15}] [expr {[lindex $vlow_rail 0] + 0.2}] [expr {$source_x + 0.15}] [expr {[lindex $vlow_rail 1] - 0.2}]

    # line decap, top plates to the line and bottom plates to the vss rail
    # The link to the line stays 1.5 um clear of the decap's plate, since capm.11 asks 1.34 um of unrelated met3.
    set half [cap_array C${name}g $weight $xc $control_top -1 [expr {$control_top + 2.3}]]
    rect metal4 [expr {$line_x - 0.4}] [expr {$control_top + 1.5}] [expr {$xc + $half - 1.0}] [expr {$control_top + 2.3}]
    rect metal3 [expr {$line_x - 0.4}] [expr {$control_top + 1.5}] [expr {$line_x + 0.4}] [expr {$control_top + 2.3}]
    rect via3 [expr {$line_x - 0.2}] [expr {$control_top + 1.6}] [expr {$line_x + 0.2}] [expr {$control_top + 2.2}]
    rect via2 [expr {$line_x - 0.15}] [expr {$control_top + 1.6}] [expr {$line_x + 0.15}] [expr {$control_top + 2.2}]
    rect metal3 [expr {$xc - $half}] [lindex $vss_rail 0] [expr {$xc + $half}] [expr {$control_top - 4.0}]

    rect metal2 [expr {$line_x - 0.2}] $port_y [expr {$line_x + 0.2}] [expr {$port_y + 0.4}]
    box [expr {$line_x - 0.2}]um ${port_y}um [expr {$line_x + 0.2}]um [expr {$port_y + 0.4}]um
    label $name c metal2
    incr column
}

# FIXED CAPACITANCE
# CF1 top on tp and CF2 top on tn, each bottom plate carried on met3 to the other bus.
foreach {name sign} {CF1 1 CF2 -1} {
    set x [expr {$fixed_x + ($sign > 0 ? 0 : 16.0)}]
    set y [expr {$sign * 14.0}]
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y w $fixed_side l $fixed_side
    rect metal4 [expr {$x - 3.0}] [expr {min($y, $sign * $bus_inner)}] [expr {$x + 1.0}] [expr {max($y, $sign * $bus_inner)}]
    set far [expr {-$sign * ($bus_inner + $bus_width - 1.0)}]
    rect metal3 [expr {$x - 1.0}] [expr {min($y, $far)}] [expr {$x + 1.0}] [expr {max($y, $far)}]
    rect via3 [expr {$x - 0.8}] [expr {min($far, -$sign * ($bus_inner + 1.0))}] [expr {$x + 0.8}] [expr {max($far, -$sign * ($bus_inner + 1.0))}]
}

# TANK BUSES
set bus_end [expr {$fixed_x + 24.0}]
foreach {name sign} {tp 1 tn -1} {
    set y1 [expr {min($sign * $bus_inner, $sign * ($bus_inner + $bus_width))}]
    set y2 [expr {max($sign * $bus_inner, $sign * ($bus_inner + $bus_width))}]
    rect metal4 0 $y1 $bus_end $y2
    rect metal5 0 $y1 $bus_end $y2
    for {set x 1.0} {$x < $bus_end - 2.0} {set x [expr {$x + 3.0}]} {
        rect via4 $x [expr {$y1 + 1.0}] [expr {$x + 1.4}] [expr {$y2 - 1.0}]
    }
    box 0um ${y1}um 2um ${y2}um
    label $name c metal5
}

# REFERENCE DIVIDER
set segments {}
for {set k 0} {$k < $divider_count} {incr k} {
    set x [expr {$divider_x + $divider_pitch * $k}]
    place sky130_fd_pr__$divider_device Rd$k $x $divider_y l $divider_length
    lappend segments $x
}
set pad_top [expr {$divider_y + $divider_length / 2.0 - 0.055}]
set pad_bottom [expr {$divider_y - $divider_length / 2.0 + 0.055}]
for {set k 0} {$k < $divider_count - 1} {incr k} {
    set x [lindex $segments $k]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.125}] [expr {$pad_bottom - 2.1}] [expr {$x + $divider_pitch + 0.125}] $pad_bottom
    } else {
        rect metal1 [expr {$x - 0.125}] $pad_top [expr {$x + $divider_pitch + 0.125}] [expr {$pad_top + 2.1}]
    }
}
foreach {tap rail} [list $vref_tap $vref_rail $vlow_tap $vlow_rail] {
    set x [expr {[lindex $segments [expr {$tap - 1}]] + $divider_pitch / 2.0}]
    rect metal1 [expr {$x - 0.2}] [expr {$pad_bottom - 2.1}] [expr {$x + 0.2}] $pad_bottom
    rect via1 [expr {$x - 0.13}] [expr {$pad_bottom - 1.9}] [expr {$x + 0.13}] [expr {$pad_bottom - 0.2}]
    rect metal2 [expr {$x - 0.2}] [lindex $rail 0] [expr {$x + 0.2}] [expr {$pad_bottom - 0.1}]
    rect via2 [expr {$x - 0.2}] [expr {[lindex $rail 0] + 0.2}] [expr {$x + 0.2}] [expr {[lindex $rail 1] - 0.2}]
}
set x [lindex $segments end]
rect via1 [expr {$x - 0.13}] [expr {$pad_top + 0.2}] [expr {$x + 0.13}] [expr {$pad_top + 1.9}]
rect metal2 [expr {$x - 0.2}] [lindex $vss_rail 0] [expr {$x + 0.2}] [expr {$pad_top + 2.0}]
rect via2 [expr {$x - 0.2}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$x + 0.2}] [expr {[lindex $vss_rail 1] - 0.2}]
set x [lindex $segments 0]
rect via1 [expr {$x - 0.13}] [expr {$pad_top + 0.2}] [expr {$x + 0.13}] [expr {$pad_top + 1.9}]
rect metal2 [expr {$x - 0.2}] [expr {$pad_top + 0.1}] [expr {$x + 0.2}] [expr {$control_top + 1.5}]
box [expr {$x - 0.2}]um [expr {$control_top + 1.1}]um [expr {$x + 0.2}]um [expr {$control_top + 1.5}]um
label vdd c metal2

# REFERENCE DECAPS
set column 0
foreach decap $decaps {
    lassign $decap name net
    set x [expr {$decap_x + $column * 23.0}]
    place sky130_fd_pr__cap_mim_m3_1 $name $x $decap_y w $decap_side l $decap_side
    set rail [expr {$net eq "vref" ? $vref_rail : $vlow_rail}]
    rect metal4 [expr {$x - 2.0}] [lindex $rail 0] [expr {$x}] $decap_y
    rect via3 [expr {$x - 1.8}] [expr {[lindex $rail 0] + 0.2}] [expr {$x - 0.2}] [expr {[lindex $rail 1] - 0.2}]
    rect metal3 [expr {$x + 8.0}] [lindex $vss_rail 0] [expr {$x + 10.0}] $decap_y
    incr column
}

# RAILS
foreach {net rail} [list vss $vss_rail vref $vref_rail vlow $vlow_rail] {
    rect metal3 -4.0 [lindex $rail 0] $right [lindex $rail 1]
    box -4.0um [lindex $rail 0]um -3.0um [lindex $rail 1]um
    label $net c metal3
}

# GUARD RING
# One p+ tap ring on vss around the cell; the devices' own rings tie the substrate inside it.
set ring_x1 -6.0
set ring_x2 [expr {$right + 2.0}]
set ring_y1 [expr {$port_y - 3.0}]
set ring_y2 [expr {$bus_inner + $bus_width + 3.0}]
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.6}] \
        $ring_x1 [expr {$ring_y2 - 0.6}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] $ring_y2 \
        [expr {$ring_x2 - 0.6}] $ring_y1 $ring_x2 $ring_y2] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
}
rect psubdiffcont [expr {$ring_x1 + 0.2}] [expr {$ring_y1 + 1.0}] [expr {$ring_x1 + 0.4}] [expr {$ring_y2 - 1.0}]
rect metal1 $ring_x1 [lindex $vss_rail 0] [expr {$ring_x1 + 2.6}] [lindex $vss_rail 1]
rect viali [expr {$ring_x1 + 0.2}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$ring_x1 + 0.4}] [expr {[lindex $vss_rail 1] - 0.2}]
rect via1 [expr {$ring_x1 + 0.8}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$ring_x1 + 1.2}] [expr {[lindex $vss_rail 1] - 0.2}]
rect metal2 [expr {$ring_x1 + 0.7}] [lindex $vss_rail 0] [expr {$ring_x1 + 2.6}] [lindex $vss_rail 1]
rect via2 [expr {$ring_x1 + 1.8}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$ring_x1 + 2.4}] [expr {[lindex $vss_rail 1] - 0.2}]
rect metal3 $ring_x1 [lindex $vss_rail 0] -4.0 [lindex $vss_rail 1]

# PORTS
set order {tp tn b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd vss}
foreach name $order {
    select clear
    findlabel $name
    port make [expr {[lsearch $order $name] + 1}]
}

select top cell
gds write build/layout/cap_bank.gds
quit -noprompt
