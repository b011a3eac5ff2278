if {[catch {
    # A failed run must not leave an older layout for signoff to read.
    foreach name {trimdac.mag trimdac.gds trimdac_nmos.mag} {
        file delete -force [file join build layout $name]
    }

    # FLOORPLAN
    # Columns from left to right: a dummy column, six unit columns, a dummy column. Each
    # unit is three devices stacked in one column (s1 at the bottom, its source on VSS).
    # Neighbouring columns face each other with their VSS sides or with their drain
    # sides, so every unit column has one gap of each kind beside it.
    set row_pitch 1.6
    set vss_pitch 11.28                         ;# device 10.68 um wide, 0.6 um gap
    set out_pitch 11.88                         ;# 1.2 um gap, two lanes
    set column_x {}
    set x [expr {-2 * $vss_pitch - 1.5 * $out_pitch}]
    for {set j 0} {$j < 8} {incr j} {
        lappend column_x $x
        set x [expr {$x + ($j % 2 ? $out_pitch : $vss_pitch)}]
    }
    set vss_side {1 -1 1 -1 1 -1 1 -1}          ;# side of a column's source pads

    # Unit positions, bottom unit row first: R reference, L the least significant bit,
    # 1 to 7 the segments. Each segment's two units are opposite about the centre.
    set plan {
        {R 6 R 1 7 R}
        {4 R 3 R R 2}
        {R 5 L R 5 R}
        {2 R R 3 R 4}
        {R 7 1 R 6 R}
    }
    set nets {REF SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 LSB}

    # Edges of the kit's 0.6u/10u cell, read from the generated cell
    set pad_in 5.06
    set pad_mid 5.19
    set pad_low -0.325
    set pad_high 0.135
    set bar_low -0.225                          ;# Metal1 bars at the pad's centre
    set bar_high 0.035
    set via_y -0.095
    set gate_y 0.425
    set gate_low 0.345
    set gate_high 0.505
    set strap_in 5.16                           ;# 0.18 um clear of the gate contact's end
    set strap_out 5.42
    set lane_offset 5.69
    set slots {-0.5 0.55 1.6 2.65}

    set bottom_row -12.8
    set top_row 12.8
    set bus_x0 [expr {[lindex $column_x 7] + 6.54}]
    set bus_pitch 0.5
    set gate_bus_low 13.8
    set gate_bus_high 14.1
    set ring_left [expr {[lindex $column_x 0] - 6.3}]
    set ring_right [expr {$bus_x0 + 8 * $bus_pitch + 2.08}]
    set ring_bottom -14.1
    set ring_top 14.6
    set edge_top [expr {$ring_top + 0.37}]

    proc rect {layer x1 y1 x2 y2} {
        box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
            [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
        paint $layer
    }

    # Via1 with the Metal1 and Metal2 enclosures of the kit's own helper; a horizontal
    # one stretches Metal1 along x and Metal2 along y.
    proc via1 {x y dir} {
        set a [expr {$x - 0.1}]
        set b [expr {$y - 0.1}]
        set c [expr {$x + 0.1}]
        set d [expr {$y + 0.1}]
        rect via1 $a $b $c $d
        if {$dir eq "horz"} {
            rect m1 [expr {$a - 0.05}] [expr {$b - 0.005}] [expr {$c + 0.05}] [expr {$d + 0.005}]
            rect m2 $a [expr {$b - 0.045}] $c [expr {$d + 0.045}]
        } else {
            rect m1 [expr {$a - 0.005}] [expr {$b - 0.05}] [expr {$c + 0.005}] [expr {$d + 0.05}]
            rect m2 [expr {$a - 0.045}] $b [expr {$c + 0.045}] $d
        }
    }

    proc via2 {x y} {
        set a [expr {$x - 0.1}]
        set b [expr {$y - 0.1}]
        set c [expr {$x + 0.1}]
        set d [expr {$y + 0.1}]
        rect via2 $a $b $c $d
        rect m2 $a [expr {$b - 0.045}] $c [expr {$d + 0.045}]
        rect m3 [expr {$a - 0.045}] $b [expr {$c + 0.045}] $d
    }

    # DEVICES
    set device [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.6 l 10 nf 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    if {$device eq ""} { error "the device generator returned no cell" }
    cellname rename $device trimdac_nmos
    set device trimdac_nmos
    load trimdac

    set count 0
    proc place {x y} {
        global device count
        box values 0 0 0 0
        getcell $device child 0 0 parent ${x}um ${y}um
        identify m[incr count]
    }
    for {set j 0} {$j < 8} {incr j} {
        for {set i 0} {$i < 15} {incr i} {
            place [lindex $column_x $j] [expr {($i - 7) * $row_pitch}]
        }
    }
    for {set j 1} {$j < 7} {incr j} {
        place [lindex $column_x $j] $bottom_row
        place [lindex $column_x $j] $top_row
    }

    # STACKS
    # Every column, dummies included: n1 joins s1 and s2 on the drain side, n2 joins s2
    # and s3 on the source side, and s1's source pad is via'd to the VSS strip.
    for {set j 0} {$j < 8} {incr j} {
        set xc [lindex $column_x $j]
        set vs [lindex $vss_side $j]
        set ds [expr {-$vs}]
        for {set u 0} {$u < 5} {incr u} {
            set y0 [expr {(3 * $u - 7) * $row_pitch}]
            set y1 [expr {$y0 + $row_pitch}]
            set y2 [expr {$y1 + $row_pitch}]
            rect m1 [expr {$xc + $ds * $strap_in}] [expr {$y0 + $pad_low}] \
                [expr {$xc + $ds * $strap_out}] [expr {$y1 + $pad_high}]
            rect m1 [expr {$xc + $vs * $strap_in}] [expr {$y1 + $pad_low}] \
                [expr {$xc + $vs * $strap_out}] [expr {$y2 + $pad_high}]
            via1 [expr {$xc + $vs * $pad_mid}] [expr {$y0 + $via_y}] vert
        }
    }

    # GATE
    # A Metal2 line down the middle of each unit column picks up every gate contact.
    foreach j {1 2 3 4 5 6} {
        set xc [lindex $column_x $j]
        for {set i 0} {$i < 15} {incr i} {
            via1 $xc [expr {($i - 7) * $row_pitch + $gate_y}] horz
        }
        rect m2 [expr {$xc - 0.1}] [expr {-7 * $row_pitch + $gate_y}] [expr {$xc + 0.1}] $gate_bus_high
    }
    rect m2 [expr {[lindex $column_x 1] - 0.1}] $gate_bus_low [expr {[lindex $column_x 6] + 0.1}] $gate_bus_high
    rect m2 -0.15 $gate_bus_low 0.15 $edge_top

    # OUTPUTS
    # Drain pad of s3, Metal1 into the drain-side gap, a Metal2 lane down to the net's
    # Metal3 track, and the track across to the net's bus on the right.
    # REF's bus stands 1 um clear of the others, to cut the charge that a switching
    # segment couples into the loop node.
    for {set j 0} {$j < 9} {incr j} {
        set bus([lindex $nets $j]) [expr {$bus_x0 + $j * $bus_pitch + ($j > 0 ? 1.0 : 0)}]
    }
    set track_low 0
    for {set u 0} {$u < 5} {incr u} {
        set y0 [expr {(3 * $u - 7) * $row_pitch}]
        set y2 [expr {$y0 + 2 * $row_pitch}]
        set row [lindex $plan $u]
        array unset start
        for {set j 1} {$j < 7} {incr j} {
            set mark [lindex $row [expr {$j - 1}]]
            set net [expr {$mark eq "R" ? "REF" : ($mark eq "L" ? "LSB" : "SEG$mark")}]
            set ds [expr {-[lindex $vss_side $j]}]
            set xc [lindex $column_x $j]
            set lane [expr {$xc + $ds * $lane_offset}]
            rect m1 [expr {$xc + $ds * $pad_in}] [expr {$y2 + $bar_low}] $lane [expr {$y2 + $bar_high}]
            via1 $lane [expr {$y2 + $via_y}] horz
            lappend lanes($net) $lane
            if {![info exists start($net)] || $lane < $start($net)} { set start($net) $lane }
        }
        set slot 0
        foreach net $nets {
            if {![info exists start($net)]} { continue }
            set y [expr {$y0 + [lindex $slots $slot]}]
            incr slot
            foreach lane $lanes($net) {
                rect m2 [expr {$lane - 0.1}] $y [expr {$lane + 0.1}] [expr {$y2 + $via_y}]
                via2 $lane $y
            }
            via2 $bus($net) $y
            rect m3 [expr {$start($net) - 0.145}] [expr {$y - 0.1}] [expr {$bus($net) + 0.145}] [expr {$y + 0.1}]
            if {$y < $track_low} { set track_low $y }
        }
        array unset lanes
    }
    foreach net $nets {
        rect m2 [expr {$bus($net) - 0.1}] [expr {$track_low - 0.145}] [expr {$bus($net) + 0.1}] $edge_top
    }

    # DUMMY COLUMNS
    # Gates on a Metal2 line like the unit columns' gate line, s3's drain out to the ring
    foreach j {0 7} {
        set xc [lindex $column_x $j]
        set ds [expr {-[lindex $vss_side $j]}]
        set ring [expr {$j == 0 ? $ring_left : $ring_right}]
        for {set i 0} {$i < 15} {incr i} {
            via1 $xc [expr {($i - 7) * $row_pitch + $gate_y}] horz
        }
        for {set u 0} {$u < 5} {incr u} {
            set y2 [expr {(3 * $u - 5) * $row_pitch}]
            rect m1 [expr {$xc + $ds * $pad_in}] [expr {$y2 + $bar_low}] $ring [expr {$y2 + $bar_high}]
        }
        rect m2 [expr {$xc - 0.1}] [expr {$ring_bottom - 0.1}] [expr {$xc + 0.1}] [expr {$ring_top + 0.3}]
        via1 $xc [expr {$ring_bottom + 0.15}] vert
        via1 $xc [expr {$ring_top + 0.15}] vert
    }

    # DUMMY ROWS
    # Two units a row, each three devices side by side: columns 1 to 3 and 4 to 6. The
    # gate contacts are joined end to end into one Metal1 line on VSS.
    foreach y [list $bottom_row $top_row] {
        rect m1 $ring_left [expr {$y + $gate_low}] $ring_right [expr {$y + $gate_high}]
        foreach {a b} {1 2 2 3 4 5 5 6} {
            set xa [lindex $column_x $a]
            set xb [lindex $column_x $b]
            rect m1 [expr {$xa + $pad_in}] [expr {$y + $bar_low}] [expr {$xb - $pad_in}] [expr {$y + $bar_high}]
        }

        # columns 3 and 4 end their units on VSS
        set xa [lindex $column_x 3]
        set xb [lindex $column_x 4]
        rect m1 [expr {$xa + $pad_in}] [expr {$y + $bar_low}] [expr {$xb - $pad_in}] [expr {$y + $bar_high}]
        rect m1 -0.13 [expr {$y + $bar_low}] 0.13 [expr {$y + $gate_high}]
        via1 [expr {[lindex $column_x 1] - $pad_mid}] [expr {$y + $via_y}] vert
        via1 [expr {[lindex $column_x 6] + $pad_mid}] [expr {$y + $via_y}] vert
    }

    # VSS STRIPS
    # One Metal2 strip over each source-side gap, from the bottom ring to the top
    # dummy row
    foreach {a b} {0 1 2 3 4 5 6 7} {
        set left [expr {[lindex $column_x $a] + $pad_in - 0.015}]
        set right [expr {[lindex $column_x $b] - $pad_in + 0.015}]
        rect m2 $left [expr {$ring_bottom - 0.1}] $right [expr {$top_row + 0.6}]
        via1 [expr {($left + $right) / 2}] [expr {$ring_bottom + 0.15}] vert
    }

    # SUBSTRATE RING
    foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.3}] \
        $ring_left $ring_top $ring_right [expr {$ring_top + 0.3}] \
        $ring_left $ring_bottom [expr {$ring_left + 0.3}] [expr {$ring_top + 0.3}] \
        [expr {$ring_right - 0.3}] $ring_bottom $ring_right [expr {$ring_top + 0.3}]] {
        rect psc $x1 $y1 $x2 $y2
        rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
        rect m1 $x1 $y1 $x2 $y2
    }

    # PORTS
    set index 0
    proc pin {name layer x1 y1 x2 y2} {
        global index
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        select area label
        port make [incr index]
        select clear
    }
    pin VSS m1 -1 $ring_bottom 1 [expr {$ring_bottom + 0.3}]
    pin GATE m2 -0.15 [expr {$edge_top - 0.3}] 0.15 $edge_top
    foreach net $nets {
        pin $net m2 [expr {$bus($net) - 0.1}] [expr {$edge_top - 0.3}] [expr {$bus($net) + 0.1}] $edge_top
    }

    # SAVE
    file mkdir build/layout
    cd build/layout
    load $device
    save $device
    load trimdac
    save trimdac
    gds write trimdac.gds
    quit -noprompt
} err]} {
    puts stderr "trimdac layout failed: $err"
    quit -noprompt
}
