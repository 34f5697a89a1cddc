# SIZES
set nmos_w 5.0          ;# finger width, um
set nmos_l 0.15
set nmos_nf 12          ;# fingers per piece, two pieces per device
set nmos_pitch 0.48     ;# source/drain pitch drawn by the kit's cell
set pmos_w 5.0
set pmos_l 0.35
set pmos_nf 10
set pmos_pitch 0.64

# FLOORPLAN
set columns {-13.5 -4.5 4.5 13.5}
set pieces {a b b a}            ;# a is MN1/MP1 (drain tp), b is MN2/MP2 (drain tn)
set pmos_y 10.1                 ;# PMOS row centre, NMOS row centre at 0
set trunk_offset 1.2            ;# met3 trunks either side of a column centre
set trunk_width 1.0
set edge_x 18.2                 ;# inner edge of both guard rings
set ring_width 0.6

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc ring {x1 y1 x2 y2 width layer} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y {height 0.4}} {
    rect via2 [expr {$x - 0.4}] [expr {$y - $height / 2.0}] [expr {$x + 0.4}] [expr {$y + $height / 2.0}]
}

# DEVICE CELLS
load vco_core -force
set ncell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w $nmos_w l $nmos_l nf $nmos_nf guard 0]
set pcell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $pmos_w l $pmos_l nf $pmos_nf guard 0]
load vco_core
box 0 0 0 0

# ROW OF PIECES
# Pieces sit ABBA about the centre line. A piece's drain goes to the trunk of its own net and its gates to the other trunk.
proc draw_row {cell prefix y nf pitch w} {
    global columns pieces trunk_offset edge_x
    set half_w [expr {$w / 2.0}]
    set strap_lo [expr {$half_w + 0.16}]
    set strap_hi [expr {$half_w + 0.53}]
    set source_y [expr {$y - 1.6}]
    set drain_y [expr {$y + 0.6}]

    # source bar across the row to both rings
    rect m2 [expr {-$edge_x - 0.6}] [expr {$source_y - 0.6}] [expr {$edge_x + 0.6}] [expr {$source_y + 0.6}]
    foreach side {-1 1} {
        set x [expr {$side * ($edge_x + 0.3)}]
        rect via1 [expr {$x - 0.15}] [expr {$source_y - 0.45}] [expr {$x + 0.15}] [expr {$source_y + 0.45}]
    }

    foreach x $columns piece $pieces index {1 2 3 4} {
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify ${prefix}${index}_$piece
        set half_span [expr {$nf * $pitch / 2.0}]

        # sources and drains
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x - $half_span + $k * $pitch}]
            if {$k % 2 == 0} {
                via1_at $sx [expr {$source_y - 0.3}]
                via1_at $sx [expr {$source_y + 0.3}]
            } else {
                via1_at $sx [expr {$drain_y - 0.3}]
                via1_at $sx [expr {$drain_y + 0.3}]
            }
        }
        rect m2 [expr {$x - $half_span - 0.2}] [expr {$drain_y - 0.6}] \
            [expr {$x + $half_span + 0.2}] [expr {$drain_y + 0.6}]

        # gate straps over the contact pads at both ends of the fingers
        foreach side {-1 1} {
            set lo [expr {$y + $side * $strap_lo}]
            set hi [expr {$y + $side * $strap_hi}]
            if {$lo > $hi} {set t $lo; set lo $hi; set hi $t}
            rect m1 [expr {$x - $half_span}] $lo [expr {$x + $half_span}] $hi
            rect m2 [expr {$x - $half_span}] [expr {$lo - 0.05}] [expr {$x + $half_span}] [expr {$hi + 0.05}]
            set mid [expr {($lo + $hi) / 2.0}]
            foreach dx {-2.4 0.0 2.4} {
                rect via1 [expr {$x + $dx - 0.13}] [expr {$mid - 0.13}] [expr {$x + $dx + 0.13}] [expr {$mid + 0.13}]
            }
        }
    }
}

draw_row $ncell MN 0 $nmos_nf $nmos_pitch $nmos_w
draw_row $pcell MP $pmos_y $pmos_nf $pmos_pitch $pmos_w

# TRUNKS
# One tp and one tn trunk per column on met3, ordered so the two halves mirror
set nmos_strap [expr {$nmos_w / 2.0 + 0.345}]
set pmos_strap [expr {$pmos_w / 2.0 + 0.345}]
set trunk_lo [expr {-$nmos_strap - 0.3}]
set trunk_hi [expr {$pmos_y + $pmos_strap + 0.3}]
set order {{tn tp} {tp tn} {tn tp} {tp tn}}
foreach x $columns piece $pieces nets $order {
    foreach net $nets side {-1 1} {
        set tx [expr {$x + $side * $trunk_offset}]
        rect m3 [expr {$tx - $trunk_width / 2.0}] $trunk_lo [expr {$tx + $trunk_width / 2.0}] $trunk_hi
        set drain_net [expr {$piece eq "a" ? "tp" : "tn"}]
        foreach y [list 0 $pmos_y] strap [list $nmos_strap $pmos_strap] {
            if {$net eq $drain_net} {
                via2_at $tx [expr {$y + 0.6}] 1.0
            } else {
                via2_at $tx [expr {$y - $strap}]
                via2_at $tx [expr {$y + $strap}]
            }
        }
        set trunk($x,$net) $tx
    }
}

# TANK BUSES
# met4 under met5, 1.6 um apart for the met5 spacing rule
set bus_x 15.5
set bus_width 2.4
set bus_via4 {-12.0 -6.0 0.0 6.0 12.0}
foreach net {tp tn} lo {1.2 5.2} {
    set hi [expr {$lo + $bus_width}]
    set bus($net) [list $lo $hi]
    rect m4 [expr {-$bus_x}] $lo $bus_x $hi
    rect m5 [expr {-$bus_x}] $lo $bus_x $hi
    foreach x $columns {
        set tx $trunk($x,$net)
        rect via3 [expr {$tx - 0.4}] [expr {$lo + 0.3}] [expr {$tx + 0.4}] [expr {$hi - 0.3}]
    }
    foreach x $bus_via4 {
        rect via4 [expr {$x - 0.6}] [expr {$lo + 0.3}] [expr {$x + 0.6}] [expr {$hi - 0.3}]
    }
}

# GUARD RINGS
# p+ taps on vss around the NMOS row, n taps on vdd in the well around the PMOS row
set ring_x [expr {$edge_x + $ring_width}]
set nring_lo -4.0
set nring_hi 4.0
set pring_lo 5.5
set pring_hi [expr {$pmos_y + ($pmos_y - $pring_lo)}]
rect nwell [expr {-$ring_x - 0.3}] [expr {$pring_lo - 0.3}] [expr {$ring_x + 0.3}] [expr {$pring_hi + 0.3}]
foreach {lo hi diff cont} [list [expr {$nring_lo - $ring_width}] [expr {$nring_hi + $ring_width}] psd psc \
                               $pring_lo $pring_hi nsd nsc] {
    ring [expr {-$ring_x}] $lo $ring_x $hi $ring_width $diff
    ring [expr {-$ring_x + 0.2}] [expr {$lo + 0.2}] [expr {$ring_x - 0.2}] [expr {$hi - 0.2}] 0.2 $cont
    ring [expr {-$ring_x}] $lo $ring_x $hi $ring_width li
    ring [expr {-$ring_x + 0.2}] [expr {$lo + 0.2}] [expr {$ring_x - 0.2}] [expr {$hi - 0.2}] 0.2 mcon
    ring [expr {-$ring_x}] $lo $ring_x $hi $ring_width m1
}

# SUPPLY RAILS
# Wide met1 and met2 outside each ring for the level above
set rail_width 1.6
set vss_rail [list [expr {$nring_lo - $ring_width - $rail_width}] [expr {$nring_lo - $ring_width}]]
set vdd_rail [list $pring_hi [expr {$pring_hi + $rail_width}]]
foreach rail [list $vss_rail $vdd_rail] {
    lassign $rail lo hi
    rect m1 [expr {-$ring_x}] $lo $ring_x $hi
    rect m2 [expr {-$ring_x}] $lo $ring_x $hi
    for {set x -16.0} {$x <= 16.0} {set x [expr {$x + 4.0}]} {
        rect via1 [expr {$x - 0.8}] [expr {$lo + 0.3}] [expr {$x + 0.8}] [expr {$hi - 0.3}]
    }
}

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
port_label tp m5 [expr {-$bus_x}] [lindex $bus(tp) 0] [expr {-$bus_x + 1.6}] [lindex $bus(tp) 1]
port_label tn m5 [expr {$bus_x - 1.6}] [lindex $bus(tn) 0] $bus_x [lindex $bus(tn) 1]
port_label vdd m2 -2.0 [lindex $vdd_rail 0] 2.0 [lindex $vdd_rail 1]
port_label vss m2 -2.0 [lindex $vss_rail 0] 2.0 [lindex $vss_rail 1]

# CHECK AND WRITE
select top cell
drc check
drc catchup
puts "DRC errors: [drc list count total]"
gds write build/layout/vco_core.gds
quit -noprompt
