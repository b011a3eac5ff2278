units microns

# Coordinates below are taken about the block center and shifted so that the
# lower-left corner of the substrate ring lands on the origin.
set shift_x 51.11
set shift_y 11.35

proc place {x1 y1 x2 y2} {
    global shift_x shift_y
    box values [expr {$x1 + $shift_x}] [expr {$y1 + $shift_y}] \
        [expr {$x2 + $shift_x}] [expr {$y2 + $shift_y}]
}

proc wire {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via helpers read the box in internal units.
proc via {level x y1 y2} {
    place [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    units internal
    if {$level == 1} {
        sg13g2::via1_draw horz
    } else {
        sg13g2::via2_draw
    }
    units microns
}

proc pin {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

if {[catch {

cd build/layout

# DEVICES
# One eight-finger device holds the two 40u/1.6u units of a half. The generator
# names its outer strips drains; here those five strips are the sources (TAIL),
# so the drains are the four inner strips, as the model assumes.
set pair [magic::gencell_makecell sg13g2::sg13_lv_pmos w 10 l 1.6 nf 8 guard 0 \
    conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0]
set dummy [magic::gencell_makecell sg13g2::sg13_lv_pmos w 10 l 1.6 nf 1 guard 0 \
    viagate 0 viasrc 0 viadrn 0 doports 0]

load bdpair
box values 0 0 0 0

set well_pitch 25.58
set halves {A S B R C R D S}

# HALVES A B C D
set index 0
foreach {half side} $halves {
    set center [expr {($index - 1.5) * $well_pitch}]
    set well_net [dict get {S IN_S R IN_R} $side]

    place $center 0 $center 0
    getcell $pair child 0 0 parent [expr {$center + $shift_x}] $shift_y
    identify x$half
    foreach {end offset} {l -9.61 r 9.61} {
        place [expr {$center + $offset}] 0 [expr {$center + $offset}] 0
        getcell $dummy child 0 0 parent [expr {$center + $offset + $shift_x}] $shift_y
        identify x${half}dummy$end
    }

    # well and its n-tap ring, labelled with its own side's input
    place [expr {$center - 11.4}] -6.1 [expr {$center + 11.4}] 6.1
    sg13g2::nwell_draw
    place [expr {$center - 1}] 6.02 [expr {$center + 1}] 6.18
    label $well_net c m1

    # dummies: gate, source and drain strapped to the ring
    foreach offset {-9.61 9.61} {
        set x [expr {$center + $offset}]
        wire m1 [expr {$x - 1.14}] 4.7 [expr {$x + 1.14}] 6.18
        wire m1 [expr {$x - 1.14}] -6.18 [expr {$x + 1.14}] -4.7
    }

    # sources up to TAIL, drains down past both drain buses
    for {set strip 0} {$strip < 9} {incr strip} {
        set x [expr {$center - 7.92 + 1.98 * $strip}]
        via 1 $x -4.8 4.8
        if {$strip % 2 == 0} {
            wire m2 [expr {$x - 0.15}] -4.845 [expr {$x + 0.15}] 9.1
            via 2 $x 8.75 8.95
        } else {
            wire m2 [expr {$x - 0.15}] -9.1 [expr {$x + 0.15}] 4.845
            if {$side eq "S"} {
                via 2 $x -7.75 -7.55
            } else {
                via 2 $x -8.95 -8.75
            }
        }
    }

    # gates up to VG
    foreach offset {-0.99 0.99} {
        set x [expr {$center + $offset}]
        via 1 $x 5.12 5.32
        wire m2 [expr {$x - 0.15}] 5.075 [expr {$x + 0.15}] 7.9
        via 2 $x 7.55 7.75
    }

    # well tie to its input bus, IN_R to the north and IN_S to the south
    if {$side eq "R"} {
        wire m1 [expr {$center - 0.5}] 6.02 [expr {$center + 0.5}] 10.3
    } else {
        wire m1 [expr {$center - 0.5}] -10.3 [expr {$center + 0.5}] -6.02
    }
    incr index
}

# BUSES
# Both drain buses and both input buses run the full length, so each side's
# nets see the same wiring.
set west -50.16
set east 50.16
wire m3 $west 7.4 $east 7.9
wire m3 $west 8.6 $east 9.1
wire m1 $west 9.8 $east 10.3
wire m3 $west -7.9 $east -7.4
wire m3 $west -9.1 $east -8.6
wire m1 $west -10.3 $east -9.8

# SUBSTRATE RING
place -50.96 -11.2 50.96 11.2
sg13g2::subconn_guard_draw

# PORTS
pin TAIL m3 -1 8.6 1 9.1
pin VG m3 -1 7.4 1 7.9
pin IN_S m1 -1 -10.3 1 -9.8
pin IN_R m1 -1 9.8 1 10.3
pin DS m3 -1 -7.9 1 -7.4
pin DR m3 -1 -9.1 1 -8.6
pin VSS m1 -1 -11.28 1 -11.12

# OUTPUT
foreach cell [list $pair $dummy bdpair] {
    load $cell
    save $cell
}
load bdpair
gds write bdpair.gds

} message]} {
    puts stderr "bdpair layout failed: $message"
}
quit -noprompt
