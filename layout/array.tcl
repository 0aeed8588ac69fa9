units microns
snap internal
drc off

proc bitcell_size {} { return {2.72 2.27} }
proc strap_width {} { return 1.2 }

# Shapes shared with a neighbour (bitline contacts on the bottom edge, source
# line contacts on the side edges, VDD and nwell on the top edge) are drawn
# whole across the edge, so the cell is complete alone and identical shapes
# overlap when the array is tiled in mirrored pairs.

# left half, drawn again mirrored about the centre line
proc bitcell_half_shapes {} {
    set h [lindex [bitcell_size] 1]
    set shapes {}

    # bitline contact and access device
    lappend shapes {ndiff 0.235 -0.125 0.655 0.365}
    lappend shapes {ndiffc 0.36 -0.085 0.53 0.085}
    lappend shapes {li 0.28 -0.09 0.61 0.09}
    lappend shapes {mcon 0.36 -0.085 0.53 0.085}
    lappend shapes {m1 0.285 -0.13 0.605 0.13}
    lappend shapes {via 0.315 -0.13 0.575 0.13}
    lappend shapes [list m2 0.315 -0.16 0.575 $h]

    # storage node, one contact for both nfets
    lappend shapes {ndiff 0.235 0.365 0.875 1.015}
    lappend shapes {ndiffc 0.36 0.345 0.53 0.515}

    # pull-down and source-line contact on the side edge
    lappend shapes {poly 0.105 0.615 1.10 0.765}
    lappend shapes {ndiff -0.145 0.84 0.235 1.09}
    lappend shapes {ndiffc -0.085 0.88 0.085 1.05}
    lappend shapes {li -0.085 0.80 0.085 1.13}
    lappend shapes {mcon -0.085 0.88 0.085 1.05}

    # gate riser to the pull-up
    lappend shapes {poly 0.95 0.615 1.10 1.48}
    lappend shapes {poly 0.57 1.48 1.22 2.16}
    lappend shapes {pfethvt 0.57 1.61 1.22 2.03}

    # node strap from nfet drain to pull-up drain
    lappend shapes {pdiffc 0.345 1.735 0.515 1.905}
    lappend shapes {li 0.345 0.265 0.53 1.985}
    return $shapes
}

proc bitcell_shapes {} {
    lassign [bitcell_size] w h
    set c [expr {$w / 2.0}]
    set shapes {}
    foreach shape [bitcell_half_shapes] {
        lassign $shape layer x1 y1 x2 y2
        lappend shapes $shape [list $layer [expr {$w - $x2}] $y1 [expr {$w - $x1}] $y2]
    }

    # wordline poly, its contact and strap
    lappend shapes [list poly 0 0.14 $w 0.29]
    lappend shapes [list poly [expr {$c - 0.165}] 0.105 [expr {$c + 0.165}] 0.375]
    lappend shapes [list polycont [expr {$c - 0.085}] 0.155 [expr {$c + 0.085}] 0.325]
    lappend shapes [list li [expr {$c - 0.165}] 0.155 [expr {$c + 0.165}] 0.51]
    lappend shapes [list mcon [expr {$c - 0.085}] 0.34 [expr {$c + 0.085}] 0.51]
    lappend shapes [list m1 0 0.31 $w 0.54]

    # source line
    lappend shapes [list m1 -0.145 0.85 [expr {$w + 0.145}] 1.08]

    # substrate label spot
    lappend shapes [list pwell [expr {$c - 0.1}] 0.55 [expr {$c + 0.1}] 0.65]

    # pull-ups share one VDD contact
    lappend shapes [list nwell 0 1.43 $w $h]
    lappend shapes [list pdiff 0.305 1.61 [expr {$w - 0.305}] 2.03]
    lappend shapes [list pdiffc [expr {$c - 0.085}] 1.735 [expr {$c + 0.085}] 1.905]
    lappend shapes [list li [expr {$c - 0.085}] 1.655 [expr {$c + 0.085}] [expr {$h + 0.085}]]
    lappend shapes [list mcon [expr {$c - 0.085}] [expr {$h - 0.085}] [expr {$c + 0.085}] [expr {$h + 0.085}]]
    lappend shapes [list m1 0 [expr {$h - 0.115}] $w [expr {$h + 0.115}]]

    # cross-couple, Q to the right gate below QB to the left gate
    lappend shapes [list poly [expr {$w - 1.285}] 0.60 [expr {$w - 1.015}] 0.93]
    lappend shapes [list polycont [expr {$w - 1.235}] 0.68 [expr {$w - 1.065}] 0.85]
    lappend shapes [list li 0.53 0.68 [expr {$w - 0.985}] 0.85]
    lappend shapes {poly 1.015 1.08 1.285 1.48}
    lappend shapes {polycont 1.065 1.16 1.235 1.33}
    lappend shapes [list li 0.985 1.16 [expr {$w - 0.53}] 1.33]
    return $shapes
}

# The replica cell is the bit cell with its left gates on VDD in place of QB,
# so RQ always holds 0 and reads pull RBL.
proc replica_cell_shapes {} {
    set w [lindex [bitcell_size] 0]
    set c [expr {$w / 2.0}]
    set strap [list li 0.985 1.16 [expr {$w - 0.53}] 1.33]
    set shapes {}
    foreach shape [bitcell_shapes] {
        if {$shape ne $strap} { lappend shapes $shape }
    }
    lappend shapes [list li 0.985 1.16 [expr {$c + 0.085}] 1.33]
    lappend shapes [list li [expr {$c - 0.085}] 1.16 [expr {$c + 0.085}] 1.74]
    return $shapes
}

# storage nodes, labelled in the top cell so that benches can set and read them
proc storage_labels {prefix} {
    set w [lindex [bitcell_size] 0]
    return [list [list ${prefix}_q li 0.44 1.2 0] [list ${prefix}_qb li [expr {$w - 0.44}] 1.2 0]]
}

# the taps sit on the row edges and are shared with the strap of the next row
proc strap_shapes {} {
    set h [lindex [bitcell_size] 1]
    set w [strap_width]
    set vss 0.4
    set vdd 0.8
    set shapes {}

    # lines carried through
    lappend shapes [list m1 0 0.31 $w 0.54]
    lappend shapes [list m1 0 0.85 $w 1.08]
    lappend shapes [list m1 0 [expr {$h - 0.115}] $w [expr {$h + 0.115}]]
    lappend shapes [list nwell 0 1.43 $w [expr {2 * $h - 1.43}]]

    # substrate tap
    lappend shapes [list psubdiff [expr {$vss - 0.205}] -0.125 [expr {$vss + 0.205}] 0.125]
    lappend shapes [list psubdiffcont [expr {$vss - 0.085}] -0.085 [expr {$vss + 0.085}] 0.085]
    lappend shapes [list li [expr {$vss - 0.085}] -0.165 [expr {$vss + 0.085}] 0.165]
    lappend shapes [list mcon [expr {$vss - 0.085}] -0.085 [expr {$vss + 0.085}] 0.085]
    lappend shapes [list m1 [expr {$vss - 0.16}] -0.13 [expr {$vss + 0.16}] 0.13]
    lappend shapes [list via [expr {$vss - 0.13}] -0.13 [expr {$vss + 0.13}] 0.13]
    lappend shapes [list m2 [expr {$vss - 0.13}] -0.16 [expr {$vss + 0.13}] $h]

    # nwell tap
    lappend shapes [list nsubdiff [expr {$vdd - 0.205}] [expr {$h - 0.125}] [expr {$vdd + 0.205}] [expr {$h + 0.125}]]
    lappend shapes [list nsubdiffcont [expr {$vdd - 0.085}] [expr {$h - 0.085}] [expr {$vdd + 0.085}] [expr {$h + 0.085}]]
    lappend shapes [list li [expr {$vdd - 0.085}] [expr {$h - 0.165}] [expr {$vdd + 0.085}] [expr {$h + 0.165}]]
    lappend shapes [list mcon [expr {$vdd - 0.085}] [expr {$h - 0.085}] [expr {$vdd + 0.085}] [expr {$h + 0.085}]]
    lappend shapes [list m1 [expr {$vdd - 0.16}] [expr {$h - 0.13}] [expr {$vdd + 0.16}] [expr {$h + 0.13}]]
    lappend shapes [list via [expr {$vdd - 0.13}] [expr {$h - 0.13}] [expr {$vdd + 0.13}] [expr {$h + 0.13}]]
    lappend shapes [list m2 [expr {$vdd - 0.13}] 0 [expr {$vdd + 0.13}] [expr {$h + 0.16}]]
    return $shapes
}

# mirror_x and mirror_y flip the cell about its own centre lines
proc place_shapes {shapes x0 y0 width height mirror_x mirror_y} {
    set placed {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$mirror_x} {
            lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
        }
        if {$mirror_y} {
            lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
        }
        lappend placed [list $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
    }
    return $placed
}

proc place_labels {labels x0 y0 width height mirror_x mirror_y} {
    set placed {}
    foreach label $labels {
        lassign $label name layer x y port
        if {$mirror_x} { set x [expr {$width - $x}] }
        if {$mirror_y} { set y [expr {$height - $y}] }
        lappend placed [list $name $layer [expr {$x0 + $x}] [expr {$y0 + $y}] $port]
    }
    return $placed
}

# Paint one layer at a time over all shapes, so that poly crossing diffusion
# becomes a gate and no diffusion painted later overwrites a contact.
proc paint_shapes {shapes} {
    set order {nwell pwell ndiff pdiff psubdiff nsubdiff poly pfethvt ndiffc pdiffc psubdiffcont nsubdiffcont polycont li mcon m1 via m2 via2 m3}
    foreach layer $order {
        foreach shape $shapes {
            if {[lindex $shape 0] ne $layer} continue
            lassign $shape - x1 y1 x2 y2
            box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
            paint $layer
        }
    }
}

proc paint_labels {labels} {
    foreach label $labels {
        lassign $label name layer x y port
        box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
        label $name c $layer
        if {$port} { port make }
    }
}

# The gate frame is one row tall. Nothing is shared across the row edges except
# the SWON and VSS metal2 lines, so gates of different sizes can abut.
proc sl_gate_height {} { return [lindex [bitcell_size] 1] }

# x of the metal2 lines and the y band of the SL metal3 bar
proc sl_gate_vss_x {} { return 0.35 }
proc sl_gate_swon_x {} { return 0.75 }
proc sl_gate_sl_band {} { return {0.80 1.13} }

# the switch from x 1.03, then the clamp with its channel along the row
proc sl_gate_width {fingers length clamp_length} {
    set region 0.28
    set switch_right [expr {1.03 + $region + $fingers * ($region + $length)}]
    return [expr {$switch_right + 0.27 + 2 * $region + $clamp_length + 0.135}]
}

proc sl_gate_shapes {fingers finger_width length clamp_width clamp_length} {
    set h [sl_gate_height]
    lassign [sl_gate_sl_band] sl_low sl_high
    set sl [expr {($sl_low + $sl_high) / 2.0}]
    set vss [sl_gate_vss_x]
    set swon [sl_gate_swon_x]

    # contact column of 0.17 and 0.055 to each gate
    set region 0.28
    set pitch [expr {$region + $length}]
    set diff_left 1.03
    set diff_top 1.99
    set diff_bottom [expr {$diff_top - $finger_width}]
    set bar_low 0.11
    set bar_high 0.26
    if {$diff_bottom < $bar_high + 0.13 - 1e-6} {
        error "sl_gate: fingers of $finger_width um do not fit the frame"
    }
    set diff_right [expr {$diff_left + $region + $fingers * $pitch}]

    # source bus, with the drain stripes kept below it
    set bus_low 2.02
    set bus_high 2.20
    set drain_top [expr {$bus_low - 0.145}]
    set shapes {}

    # switch diffusion and gate fingers on a poly bar
    lappend shapes [list ndiff $diff_left $diff_bottom $diff_right $diff_top]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$diff_left + $region + $finger * $pitch}]
        lappend shapes [list poly $x $bar_low [expr {$x + $length}] [expr {$diff_top + 0.13}]]
    }
    lappend shapes [list poly [expr {$swon - 0.165}] $bar_low [expr {$diff_right - $region}] $bar_high]

    # gate contact up to the SWON line
    lappend shapes [list poly [expr {$swon - 0.165}] $bar_low [expr {$swon + 0.165}] 0.38]
    lappend shapes [list polycont [expr {$swon - 0.085}] 0.16 [expr {$swon + 0.085}] 0.33]
    lappend shapes [list li [expr {$swon - 0.165}] 0.16 [expr {$swon + 0.165}] 0.33]
    lappend shapes [list mcon [expr {$swon - 0.085}] 0.16 [expr {$swon + 0.085}] 0.33]
    lappend shapes [list m1 [expr {$swon - 0.13}] 0.085 [expr {$swon + 0.13}] 0.405]
    lappend shapes [list via [expr {$swon - 0.13}] 0.115 [expr {$swon + 0.13}] 0.375]
    lappend shapes [list m2 [expr {$swon - 0.13}] 0 [expr {$swon + 0.13}] $h]

    # contact columns, centred in each source and drain
    set contacts [expr {int(($finger_width - 0.12 + 0.17) / 0.34 + 1e-9)}]
    set centre [expr {$diff_top - $finger_width / 2.0}]
    set contact_low [expr {$centre - ($contacts * 0.34 - 0.17) / 2.0}]
    set li_low [expr {$contact_low - 0.08}]
    set li_high [expr {$contact_low + $contacts * 0.34 - 0.17 + 0.08}]
    set mcons [expr {int((min($li_high, $drain_top - 0.06) - $li_low + 0.19) / 0.36 + 1e-9)}]
    set mcon_low [expr {$li_low + (min($li_high, $drain_top - 0.06) - $li_low - ($mcons * 0.36 - 0.19)) / 2.0}]
    set mcon_high [expr {$mcon_low + $mcons * 0.36 - 0.19}]

    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$diff_left + $region / 2.0 + $column * $pitch}]
        for {set i 0} {$i < $contacts} {incr i} {
            set y [expr {$contact_low + $i * 0.34}]
            lappend shapes [list ndiffc [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]]
        }
        lappend shapes [list li [expr {$x - 0.085}] $li_low [expr {$x + 0.085}] $li_high]
        for {set i 0} {$i < $mcons} {incr i} {
            set y [expr {$mcon_low + $i * 0.36}]
            lappend shapes [list mcon [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]]
        }
        if {$column % 2} {
            # drain, stacked up to the SL bar
            set low [expr {min($mcon_low - 0.06, $sl - 0.16)}]
            set high [expr {max($mcon_high + 0.06, $sl + 0.16)}]
            lappend shapes [list m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high]
            lappend shapes [list via [expr {$x - 0.13}] [expr {$sl - 0.13}] [expr {$x + 0.13}] [expr {$sl + 0.13}]]
            lappend shapes [list m2 [expr {$x - 0.14}] [expr {$sl - 0.185}] [expr {$x + 0.14}] [expr {$sl + 0.185}]]
            lappend shapes [list via2 [expr {$x - 0.14}] [expr {$sl - 0.14}] [expr {$x + 0.14}] [expr {$sl + 0.14}]]
        } else {
            lappend shapes [list m1 [expr {$x - 0.13}] [expr {$mcon_low - 0.06}] [expr {$x + 0.13}] $bus_high]
        }
    }

    # clamp: drain next to the switch, gate contact below the diffusion
    set clamp_left [expr {$diff_right + 0.27}]
    set clamp_gate [expr {$clamp_left + $region}]
    set clamp_right [expr {$clamp_gate + $clamp_length + $region}]
    set clamp_low [expr {$sl - $clamp_width / 2.0}]
    set clamp_high [expr {$sl + $clamp_width / 2.0}]
    set drain [expr {$clamp_left + $region / 2.0}]
    set source [expr {$clamp_right - $region / 2.0}]
    set gate [expr {$clamp_gate + $clamp_length / 2.0}]
    set contact_top [expr {$clamp_low - 0.19}]
    set contact_bottom [expr {$contact_top - 0.17}]
    lappend shapes [list ndiff $clamp_left $clamp_low $clamp_right $clamp_high]
    lappend shapes [list poly $clamp_gate [expr {$contact_bottom - 0.08}] [expr {$clamp_gate + $clamp_length}] [expr {$clamp_high + 0.13}]]
    lappend shapes [list poly [expr {$gate - 0.135}] [expr {$contact_bottom - 0.08}] [expr {$gate + 0.135}] [expr {$contact_top + 0.08}]]
    lappend shapes [list polycont [expr {$gate - 0.085}] $contact_bottom [expr {$gate + 0.085}] $contact_top]
    lappend shapes [list li [expr {$drain - 0.085}] $contact_bottom [expr {$gate + 0.165}] $contact_top]
    foreach x [list $drain $source] {
        lappend shapes [list ndiffc [expr {$x - 0.085}] [expr {$sl - 0.085}] [expr {$x + 0.085}] [expr {$sl + 0.085}]]
        lappend shapes [list mcon [expr {$x - 0.085}] [expr {$sl - 0.085}] [expr {$x + 0.085}] [expr {$sl + 0.085}]]
    }
    lappend shapes [list li [expr {$drain - 0.085}] $contact_bottom [expr {$drain + 0.085}] [expr {$sl + 0.165}]]
    lappend shapes [list li [expr {$source - 0.085}] [expr {$sl - 0.165}] [expr {$source + 0.085}] [expr {$sl + 0.165}]]
    lappend shapes [list m1 [expr {$drain - 0.13}] [expr {$sl - 0.16}] [expr {$drain + 0.13}] [expr {$sl + 0.16}]]
    lappend shapes [list via [expr {$drain - 0.13}] [expr {$sl - 0.13}] [expr {$drain + 0.13}] [expr {$sl + 0.13}]]
    lappend shapes [list m2 [expr {$drain - 0.14}] [expr {$sl - 0.185}] [expr {$drain + 0.14}] [expr {$sl + 0.185}]]
    lappend shapes [list via2 [expr {$drain - 0.14}] [expr {$sl - 0.14}] [expr {$drain + 0.14}] [expr {$sl + 0.14}]]
    lappend shapes [list m1 [expr {$source - 0.13}] [expr {$sl - 0.145}] [expr {$source + 0.13}] $bus_high]

    # a second substrate tap above the clamp source, for the long clamp
    lappend shapes [list psubdiff [expr {$source - 0.205}] 1.70 [expr {$source + 0.205}] 1.95]
    lappend shapes [list psubdiffcont [expr {$source - 0.085}] 1.74 [expr {$source + 0.085}] 1.91]
    lappend shapes [list li [expr {$source - 0.085}] 1.66 [expr {$source + 0.085}] 2.17]
    lappend shapes [list mcon [expr {$source - 0.085}] 1.97 [expr {$source + 0.085}] 2.14]

    # SL bar from the left edge over every drain
    lappend shapes [list m3 0 $sl_low [expr {$drain + 0.165}] $sl_high]

    # source bus, substrate tap and the VSS line
    lappend shapes [list m1 [expr {$vss - 0.16}] $bus_low [expr {$source + 0.13}] $bus_high]
    lappend shapes [list m1 [expr {$vss - 0.16}] 1.94 [expr {$vss + 0.16}] $bus_high]
    lappend shapes [list via [expr {$vss - 0.13}] 1.94 [expr {$vss + 0.13}] $bus_high]
    lappend shapes [list psubdiff [expr {$vss - 0.205}] 1.70 [expr {$vss + 0.205}] 1.95]
    lappend shapes [list psubdiffcont [expr {$vss - 0.085}] 1.74 [expr {$vss + 0.085}] 1.91]
    lappend shapes [list li [expr {$vss - 0.085}] 1.66 [expr {$vss + 0.085}] 2.17]
    lappend shapes [list mcon [expr {$vss - 0.085}] 1.97 [expr {$vss + 0.085}] 2.14]
    lappend shapes [list m2 [expr {$vss - 0.13}] 0 [expr {$vss + 0.13}] $h]
    return $shapes
}


# the source line of the last column climbs to metal3 here to cross to its gate
proc spacer_width {} { return 1.0 }

proc spacer_shapes {} {
    set h [lindex [bitcell_size] 1]
    set w [spacer_width]
    set shapes [list \
        [list nwell 0 1.43 $w $h] \
        [list m1 0 [expr {$h - 0.115}] $w [expr {$h + 0.115}]] \
        [list m1 -0.145 0.85 0.61 1.08]]
    lappend shapes {*}[via_stack 0.45 0.965]
    lappend shapes [list m3 0.245 0.80 $w 1.13]
    return $shapes
}

# metal1 to metal2 on a line of metal1
proc via_pad {x y} {
    return [list \
        [list m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]] \
        [list via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]]
}

# metal1 to metal3 on a line of metal1
proc via_stack {x y} {
    return [list \
        [list m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]] \
        [list via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]] \
        [list m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]] \
        [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]]
}

proc box_shape {layer x1 y1 x2 y2} {
    return [list $layer $x1 $y1 $x2 $y2]
}

# y of a line drawn at y in an unmirrored row frame
proc row_y {row y} {
    set h [lindex [bitcell_size] 1]
    if {$row % 2} { return [expr {$row * $h + $h - $y}] }
    return [expr {$row * $h + $y}]
}

# Rows alternate mirrored in y and columns in x. Straps at both ends and after
# column 7 keep every device within 15 um of a tap. The gate column sits at the
# row ends; with a replica, the replica column comes between the last column
# and the gates, and its own gate sits below row 0 in the gate column.
proc draw_array {name rows replica row_gate replica_gate} {
    lassign [bitcell_size] w h
    set strap [strap_width]
    set columns 16
    set shapes {}
    set labels {}

    set x 0
    set straps [list $x]
    set x [expr {$x + $strap}]
    for {set column 0} {$column < $columns} {incr column} {
        if {$column == 8} {
            lappend straps $x
            set x [expr {$x + $strap}]
        }
        set column_x($column) $x
        set x [expr {$x + $w}]
    }
    set spacer $x
    set x [expr {$x + [spacer_width]}]
    if {$replica} {
        set replica_x $x
        set x [expr {$x + $w}]
    }
    lappend straps $x
    set gate_x [expr {$x + $strap}]
    set gate_w 0
    foreach gate [list $row_gate $replica_gate] {
        lassign $gate fingers finger_width length clamp_width clamp_length
        set gate_w [expr {max($gate_w, [sl_gate_width $fingers $length $clamp_length])}]
    }
    set gate_w [expr {ceil($gate_w / 0.01) * 0.01}]
    set right [expr {$gate_x + $gate_w}]

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $h}]
        set flip [expr {$row % 2}]
        foreach strap_x $straps {
            lappend shapes {*}[place_shapes [strap_shapes] $strap_x $y $strap $h 0 $flip]
        }
        for {set column 0} {$column < $columns} {incr column} {
            set mirror [expr {$column % 2}]
            lappend shapes {*}[place_shapes [bitcell_shapes] $column_x($column) $y $w $h $mirror $flip]
            set prefix [expr {$rows == 1 ? "xc$column" : "xr${row}c$column"}]
            lappend labels {*}[place_labels [storage_labels $prefix] $column_x($column) $y $w $h $mirror $flip]
        }
        lappend shapes {*}[place_shapes [spacer_shapes] $spacer $y [spacer_width] $h 0 $flip]
        lappend shapes {*}[place_shapes [sl_gate_shapes {*}$row_gate] $gate_x $y $gate_w $h 0 $flip]

        # source line over the replica column and the last strap, on metal3
        lassign [lsort -real [list [row_y $row 0.80] [row_y $row 1.13]]] low high
        lappend shapes [list m3 [expr {$spacer + 0.245}] $low $gate_x $high]

        set suffix [expr {$rows == 1 ? "" : $row}]
        lappend labels [list WL$suffix m1 0.6 [row_y $row 0.425] 1]
        lappend labels [list SL$suffix m1 0.6 [row_y $row 0.965] 0]

        if {$replica} {
            lappend shapes {*}[place_shapes [replica_cell_shapes] $replica_x $y $w $h 0 $flip]
            lappend shapes {*}[via_pad [expr {$replica_x + 1.72}] [row_y $row 0.965]]
            if {$row < 4} {
                lappend shapes {*}[via_pad [expr {$replica_x + 1.0}] [row_y $row 0.425]]
            } else {
                # Idle replica wordlines go to VSS in the strap beside them. The via sits
                # 10 nm above the line's centre to clear the tap's metal1.
                lappend shapes {*}[via_pad [expr {[lindex $straps end] + 0.4}] [row_y $row 0.435]]
            }
        }
    }

    if {$replica} {
        # replica wordline and source line, and the replica gate below row 0
        lappend shapes [list m2 [expr {$replica_x + 0.86}] 0 [expr {$replica_x + 1.14}] [expr {4 * $h}]]
        lappend shapes [list m2 [expr {$replica_x + 1.58}] -1.15 [expr {$replica_x + 1.86}] [expr {[row_y [expr {$rows - 1}] 0.965] + 0.185}]]
        lappend shapes [list via2 [expr {$replica_x + 1.58}] -1.105 [expr {$replica_x + 1.86}] -0.825]
        lappend shapes [list m3 [expr {$replica_x + 1.555}] -1.13 $gate_x -0.80]
        lappend shapes {*}[place_shapes [sl_gate_shapes {*}$replica_gate] $gate_x [expr {-$h}] $gate_w $h 0 1]
        lappend labels [list RWL m2 [expr {$replica_x + 1.0}] [expr {2 * $h}] 1]
        lappend labels [list RBL m2 [expr {$replica_x + 0.445}] [expr {$rows * $h - $h / 2.0}] 1]
        lappend labels [list RBLB m2 [expr {$replica_x + $w - 0.445}] [expr {$rows * $h - $h / 2.0}] 1]
        lappend labels [list RSL m2 [expr {$replica_x + 1.72}] [expr {$h / 2.0}] 0]
    }

    # VSS of every strap and of the gates joined on metal3 above the last row
    set top [expr {$rows * $h}]
    set rail [expr {$top + 0.55}]
    foreach vss [concat [lmap strap_x $straps {expr {$strap_x + 0.4}}] [list [expr {$gate_x + [sl_gate_vss_x]}]]] {
        lappend shapes [list m2 [expr {$vss - 0.13}] [expr {$top - 0.5}] [expr {$vss + 0.13}] $rail]
        lappend shapes [list m2 [expr {$vss - 0.185}] [expr {$rail - 0.185}] [expr {$vss + 0.185}] [expr {$rail + 0.185}]]
        lappend shapes [list via2 [expr {$vss - 0.14}] [expr {$rail - 0.14}] [expr {$vss + 0.14}] [expr {$rail + 0.14}]]
    }
    lappend shapes [list m3 0 [expr {$rail - 0.165}] $right [expr {$rail + 0.165}]]

    for {set column 0} {$column < $columns} {incr column} {
        set near [expr {$column_x($column) + 0.445}]
        set far [expr {$column_x($column) + $w - 0.445}]
        if {$column % 2} { lassign [list $far $near] near far }
        lappend labels [list BL$column m2 $near [expr {$top - $h / 2.0}] 1]
        lappend labels [list BLB$column m2 $far [expr {$top - $h / 2.0}] 1]
    }
    lappend labels [list SWON m2 [expr {$gate_x + [sl_gate_swon_x]}] [expr {$h / 2.0}] 1]
    lappend labels [list VSS m2 [expr {$gate_x + [sl_gate_vss_x]}] [expr {$h / 2.0}] 1]
    lappend labels [list VDD m2 0.8 [expr {$h / 2.0}] 1]

    load $name
    paint_shapes $shapes
    paint_labels $labels
}

# switch fingers, finger width and length, clamp width and length, as in the
# sl_gate and replica_gate schematics
set row_gate {5 1.6 0.18 0.42 16}
set replica_gate {2 1.0 0.18 0.42 16}

draw_array array 16 1 $row_gate $replica_gate
gds write array.gds
draw_array array_row 1 0 $row_gate $replica_gate
gds write array_row.gds
quit -noprompt
