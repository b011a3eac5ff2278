if {[catch {
    set pitch 7.28                              ;# cell width 6.68 um and a 0.6 um gap
    set ring_x [expr {2.5 * $pitch + 4.4}]
    set ring_y 4.6
    set edge_top [expr {$ring_y + 0.15}]

    # Edges of the kit's 6u/6u cell, read from the generated cell: source and drain
    # Metal1 strips and the gate contact on top.
    set strip_in 3.06
    set strip_out 3.32
    set strip_bottom -3.025
    set strip_top 2.835
    set gate_bottom 3.045
    set gate_top 3.205
    set gate_half 2.98

    proc rect {layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    proc strip {xc side} {
        global strip_in strip_out
        if {$side eq "left"} {
            return [list [expr {$xc - $strip_out}] [expr {$xc - $strip_in}]]
        }
        return [list [expr {$xc + $strip_in}] [expr {$xc + $strip_out}]]
    }

    # Via1 on a source or drain strip, with Metal1 and Metal2 0.05 um all round
    proc strip_via {left y} {
        set x1 [expr {$left + 0.03}]
        set x2 [expr {$left + 0.23}]
        rect via1 $x1 $y $x2 [expr {$y + 0.2}]
        rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.05}] [expr {$x2 + 0.05}] [expr {$y + 0.25}]
        rect m2 [expr {$x1 - 0.05}] [expr {$y - 0.05}] [expr {$x2 + 0.05}] [expr {$y + 0.25}]
    }

    # A failed run must leave no view behind for signoff to read
    file delete -force build/layout/nload.mag build/layout/nload.gds

    # DEVICES
    # Every device conducts from left to right: xd1 DS to nd, xo1 DR to no, xo2 no to
    # VSS, xd2 nd to VSS.
    set device [magic::gencell_makecell sg13g2::sg13_lv_nmos w 6 l 6 nf 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    load nload
    set names {dummy_left xd1 xo1 xo2 xd2 dummy_right}
    for {set i 0} {$i < 6} {incr i} {
        set name [lindex $names $i]
        set x($name) [expr {($i - 2.5) * $pitch}]
        box values 0 0 0 0
        getcell $device child 0 0 parent $x($name)um 0um
        identify $name
    }

    # DS
    lassign [strip $x(xd1) left] ds_left ds_right
    rect m1 $ds_left $gate_bottom [expr {$x(xd2) + $gate_half}] 3.445
    rect m1 $ds_left $strip_top $ds_right $gate_bottom
    rect via1 -0.15 3.15 0.15 3.35
    rect m2 -0.2 3.1 0.2 $edge_top

    # DR
    set dr_left [lindex [strip $x(xo1) left] 0]
    strip_via $dr_left 2.3
    rect m2 [expr {$dr_left - 0.02}] 2.25 [expr {$dr_left + 0.28}] $edge_top

    # no
    # The bridge stops 0.02 um under the strips' top, so that the wide bridge keeps the
    # 0.22 um wide-metal space to the DS bus above it.
    rect m1 [lindex [strip $x(xo1) right] 0] $strip_bottom [lindex [strip $x(xo2) left] 1] [expr {$strip_top - 0.02}]

    # nd
    set nd_a [lindex [strip $x(xd1) right] 0]
    set nd_b [lindex [strip $x(xd2) left] 0]
    foreach left [list $nd_a $nd_b] {
        strip_via $left -2.9
        rect m2 [expr {$left - 0.02}] -4.0 [expr {$left + 0.28}] -2.65
    }
    rect m2 [expr {$nd_a - 0.02}] -4.0 [expr {$nd_b + 0.28}] -3.6

    # VSS
    foreach name {dummy_left dummy_right} {
        rect m1 [lindex [strip $x($name) left] 0] $strip_top [expr {$x($name) - $gate_half}] $gate_top
        rect m1 [expr {$x($name) + $gate_half}] $strip_top [lindex [strip $x($name) right] 1] $gate_top
    }
    rect m1 [lindex [strip $x(xd2) right] 0] $strip_bottom [lindex [strip $x(dummy_right) left] 1] $strip_top
    set vss_strips [list [strip $x(xo2) right] [strip $x(xd2) right]]
    foreach name {dummy_left dummy_right} {
        lappend vss_strips [strip $x($name) left] [strip $x($name) right]
    }
    foreach vss_strip $vss_strips {
        lassign $vss_strip left right
        rect m1 $left -$ring_y $right $strip_bottom
    }

    # SUBSTRATE RING
    box values -${ring_x}um -${ring_y}um ${ring_x}um ${ring_y}um
    sg13g2::subconn_guard_draw

    # PORTS
    set label_bottom [expr {$edge_top - 0.4}]
    box values -0.2um ${label_bottom}um 0.2um ${edge_top}um
    label DS c m2
    box values [expr {$dr_left - 0.02}]um ${label_bottom}um [expr {$dr_left + 0.28}]um ${edge_top}um
    label DR c m2
    box values -1um [expr {-$ring_y - 0.08}]um 1um [expr {-$ring_y + 0.08}]um
    label VSS c m1

    # SAVE
    file mkdir build/layout
    cd build/layout
    load $device
    save $device
    load nload
    save nload
    gds write nload.gds
    quit -noprompt
} err]} {
    puts stderr "nload layout failed: $err"
    quit -noprompt
}
