# antq_pdet: detector pair and replica, origin at the lower-left corner of the substrate ring

# Six columns of 9.6 um: a dummy column at each end, then in, ref, bias and out. Each column
# holds a sink at the bottom, a follower above it, a vertical rhigh bar at one side and the
# rppd output resistor at the other. ref and out are mirror images of bias and in, so the
# layout is symmetric about the centre line. Two rows of 8 um MIMs cover the devices: the
# port capacitors sit in the lower row at the side edges, away from other wiring, and CF of
# each branch spans several plates joined on TopMetal1. Above the vdd bus, each branch's
# follower drain has its own switch to vdd and pull-down to vss on the rhigh side.
namespace eval pdet {
    variable width 60.0
    variable height 22.0
    variable ring 1.0
    variable pitch 9.6
    variable first 1.2
    variable flipped {0 0 1 0 1 1}

    # device centres within a column, before mirroring
    variable bar_x 0.75
    variable bar_y 11.0
    variable fet_x 5.35
    variable follower_y 13.2
    variable dummy_y 11.2
    variable riso_x 8.54
    variable riso_y 16.7

    # MIM rows: centres of the lower and upper row
    variable row_y {5.3 16.7}

    # Metal2 levels: gate bar under the followers, source bar, vdd vias
    variable gate_y 8.95
    variable source_y 9.6
    variable vdd_y 12.4
}

# x of a column offset, mirrored within the column where it is flipped
proc pdet::x {column offset} {
    variable pitch
    variable first
    variable flipped
    set left [expr {$first + $pitch * $column}]
    if {[lindex $flipped $column]} {
        return [expr {$left + $pitch - $offset}]
    }
    return [expr {$left + $offset}]
}

proc pdet::rect {column layer x0 y0 x1 y1} {
    set a [x $column $x0]
    set b [x $column $x1]
    ::rect $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}

proc pdet::stack {column from to x0 y0 x1 y1} {
    set a [x $column $x0]
    set b [x $column $x1]
    ::stack $from $to [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}

# a via2 also gets a Metal2 pad of 0.16 um2, since a stacked via alone leaves too little (M2.d)
proc pdet::via {column cut x y {half_x 0.1} {half_y 0.1}} {
    ::via $cut [x $column $x] $y $half_x $half_y
    if {$cut eq "via2"} {
        rect $column m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# TopMetal1 from a MIM's top plate to a Metal5 island and a stack down to Metal2; via5 is the
# TopVia1 area, at least 0.7 um so that Magic writes a cut
proc pdet::drop {column tab island cut} {
    lassign $tab x0 y0 x1 y1
    rect $column m6 $x0 $y0 $x1 $y1
    lassign $island x0 y0 x1 y1
    stack $column 2 5 $x0 $y0 $x1 $y1
    lassign $cut x0 y0 x1 y1
    rect $column via5 $x0 $y0 $x1 $y1
}

proc draw_antq_pdet {} {
    namespace upvar pdet width width height height ring ring bar_x bar_x bar_y bar_y \
        fet_x fet_x follower_y follower_y dummy_y dummy_y \
        riso_x riso_x riso_y riso_y row_y row_y

    start antq_pdet
    set plain {viasrc 0 viadrn 0 viagate 0}
    set sink [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 6 nf 1 topc 1 botc 0 {*}$plain]
    set bias_sink [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.5 l 6 nf 1 topc 1 botc 0 {*}$plain]
    set follower [magic::gencell_makecell sg13g2::sg13_lv_nmos w 8 l 0.13 nf 1 topc 0 botc 1 {*}$plain]
    set dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 0.13 nf 1 topc 0 botc 1 {*}$plain]
    set bar [magic::gencell_makecell sg13g2::rhigh w 0.5 l 18 bar 0 guard 0]
    set riso [magic::gencell_makecell sg13g2::rppd w 0.5 l 3.5 bar 0 guard 0]
    set small_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 {*}$plain]
    set small_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 topc 1 botc 0 {*}$plain]
    set switch_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 0.13 nf 1 topc 1 botc 0 {*}$plain]
    set pull_down [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 0 botc 1 {*}$plain]
    set mim [magic::gencell_makecell sg13g2::cap_cmim w 8 l 8]
    load antq_pdet

    # substrate ring, with Metal2 and Metal3 over its bottom side as the vss strap
    foreach {x0 y0 x1 y1} [list 0 0 $width $ring  0 [expr {$height - $ring}] $width $height \
                               0 0 $ring $height  [expr {$width - $ring}] 0 $width $height] {
        rect m1 $x0 $y0 $x1 $y1
        rect psd [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
        rect psc [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}]
    }
    stack 1 3 0 0 $width $ring

    # devices: columns 0 and 5 hold the dummies and RB1 and RB2, 1 in, 2 ref, 3 bias, 4 out
    set names {{DS0 DF0 RB1} {MSIN MFIN RGIN RIIN} {MSREF MFREF RGREF RIREF} {MBS MBF RB2 ""}
               {MSOUT MFOUT RGOUT RIOUT} {DS5 DF5}}
    foreach column {0 1 2 3 4 5} group $names {
        lassign $group sink_name follower_name bar_name riso_name
        set x [pdet::x $column $fet_x]
        if {$column == 3} {
            place $bias_sink ${sink_name}A $x 6.65
            place $bias_sink ${sink_name}B $x 3.4
        } else {
            place $sink ${sink_name}A $x 6.9
            place $sink ${sink_name}B $x 3.6
        }
        if {$column == 0 || $column == 5} {
            place $dummy $follower_name $x $dummy_y
        } else {
            place $follower $follower_name $x $follower_y
        }
        if {$bar_name ne ""} {
            place $bar $bar_name [pdet::x $column $bar_x] $bar_y
        }
        if {$riso_name ne ""} {
            place $riso $riso_name [pdet::x $column $riso_x] $riso_y
        }
    }

    # MIMs: the port capacitors in the lower row at the side edges with no plate beside them,
    # CF of each branch over two plates, the replica's coupling capacitor and CB in the bias
    # column
    set upper {CFINB CFINA CFREFA CCREF CFOUTA CFOUTB}
    set lower {CCIN "" CFREFB CB "" CCOUT}
    foreach column {0 1 2 3 4 5} top $upper bottom $lower {
        set x [pdet::x $column 4.8]
        place $mim $top $x [lindex $row_y 1]
        if {$bottom ne ""} {
            place $mim $bottom $x [lindex $row_y 0]
        }
    }

    draw_pdet_sinks
    draw_pdet_followers
    draw_pdet_plates
    draw_pdet_bias
    draw_pdet_enable $small_n $small_p
    draw_pdet_switches $switch_p $pull_down

    label_ports [pdet_pins]
    finish antq_pdet
}

# Sinks: each is two long devices in series, stacked in the column. The upper drain goes up to
# the follower's source, the lower source to the ring; the joint runs on Metal2 along the left
# strips, and the lower gate reaches the nsink bar over the upper device.
proc draw_pdet_sinks {} {
    set bar_bottom 7.945
    set bar_top 8.105

    foreach column {0 1 2 3 4 5} {
        if {$column == 3} {
            lassign {6.65 3.4 1.275 1.085 1.295} upper lower strip_low strip_high pad
        } else {
            lassign {6.9 3.6 1.025 0.835 1.045} upper lower strip_low strip_high pad
        }
        set upper_bottom [expr {$upper - $strip_low}]
        set lower_bottom [expr {$lower - $strip_low}]
        set lower_top [expr {$lower + $strip_high}]

        # lower source to the ring
        pdet::rect $column m1 8.41 0.5 8.67 $lower_bottom
        if {$column == 0 || $column == 5} {
            # dummies: every strip and both gates on vss
            pdet::rect $column m1 2.03 0.5 2.29 $lower_bottom
            pdet::rect $column m1 2.03 [expr {$lower_top - 0.1}] 2.4 [expr {$upper_bottom + 0.1}]
            pdet::rect $column m1 8.3 [expr {$lower_top - 0.1}] 8.67 [expr {$upper_bottom + 0.1}]
            pdet::rect $column m1 2.03 7.6 2.4 $bar_top
            continue
        }

        # joint: lower drain to upper source, both left strips
        pdet::via $column via1 2.16 [expr {$lower_top - 0.2}]
        pdet::via $column via1 2.16 [expr {$upper_bottom + 0.2}]
        pdet::rect $column m2 2.06 [expr {$lower_top - 0.35}] 2.26 [expr {$upper_bottom + 0.35}]

        # lower gate up to the nsink bar, upper drain up to the follower
        set lower_pad [expr {$lower + $pad + 0.08}]
        pdet::via $column via1 5.35 $lower_pad
        pdet::via $column via1 5.35 8.025
        pdet::rect $column m2 5.25 [expr {$lower_pad - 0.15}] 5.45 8.175
        pdet::via $column via1 8.54 7.5
    }

    # nsink bar over the gates of the upper devices; MBS is the diode
    rect m1 [pdet::x 1 2.37] $bar_bottom [pdet::x 4 2.37] $bar_top
    pdet::rect 3 m1 8.3 $bar_bottom 8.67 $bar_top
    pdet::rect 3 m1 8.41 7.635 8.67 $bar_top
}

# Followers: gate contact at the bottom onto a short Metal2 bar to the gate riser, source to
# the sink's drain riser, drain to the vdd bus
proc draw_pdet_followers {} {
    namespace upvar pdet follower_y follower_y dummy_y dummy_y bar_y bar_y \
        riso_y riso_y gate_y gate_y source_y source_y vdd_y vdd_y
    set sink_via 7.5
    set head_bottom [expr {$bar_y - 9.425}]
    set head_top [expr {$bar_y - 9.055}]
    set riso_head [expr {$riso_y - 1.805}]

    foreach column {0 5} {
        # dummy: strips and gate on the dummy sink's gate bar, which is on vss
        set bottom [expr {$dummy_y - 1.835}]
        pdet::rect $column m1 4.965 [expr {$bottom - 0.85}] 5.735 [expr {$bottom + 0.1}]
        pdet::rect $column m1 5.22 8.0 5.48 [expr {$bottom - 0.8}]
    }

    foreach column {1 2 3 4} {
        # gate pad down to the gate bar on Metal2
        pdet::via $column via1 5.35 $gate_y

        # source strip (right) to the sink's drain riser, which goes on to the rppd head
        pdet::via $column via1 5.605 $source_y
        pdet::rect $column m2 5.455 [expr {$source_y - 0.15}] 8.64 [expr {$source_y + 0.15}]
        if {$column == 3} {
            pdet::rect $column m2 8.44 [expr {$sink_via - 0.15}] 8.64 [expr {$source_y + 0.15}]

            # MBF: drain and gate on nbias, out to the nbias riser
            pdet::rect $column m2 4.4 [expr {$gate_y - 0.15}] 5.5 [expr {$gate_y + 0.15}]
            pdet::rect $column m2 4.4 [expr {$gate_y - 0.15}] 4.6 [expr {$vdd_y + 0.15}]
            pdet::via $column via1 5.095 $vdd_y
            pdet::rect $column m2 4.4 [expr {$vdd_y - 0.15}] 8.64 [expr {$vdd_y + 0.15}]
            continue
        }
        pdet::rect $column m2 8.44 [expr {$sink_via - 0.15}] 8.64 $riso_head

        # gate bar to the riser at the column's edge and down to the rhigh bar's lower head
        pdet::rect $column m2 1.45 [expr {$gate_y - 0.15}] 5.5 [expr {$gate_y + 0.15}]
        pdet::rect $column m2 0.57 $head_bottom 1.65 $head_top
    }

    # gate risers, up to where the jumper from the coupling capacitor lands
    foreach column {1 4} {
        pdet::rect $column m2 1.45 $head_bottom 1.65 10.9
    }
    pdet::rect 2 m2 1.45 $head_bottom 1.65 11.8

    # vdd bus under the drain switches, on to the pin and the enable devices
    rect m3 [pdet::x 0 3.0] [expr {$vdd_y - 0.25}] [pdet::x 5 4.0] [expr {$vdd_y + 0.25}]
}

# MIM plates: CF of a branch joins its plates on TopMetal1 and drops to the source riser, the
# coupling capacitors and CB drop beside them; bottom plates on vss reach the ring
proc draw_pdet_plates {} {
    namespace upvar pdet width width height height ring ring row_y row_y
    lassign $row_y lower upper

    # CF: ref's strip joins both rows and drops onto the source riser; in and out have their
    # plates side by side in the upper row and drop from the inner one
    pdet::drop 2 {6.9 9.0 8.6 13.0} {7.15 10.45 8.64 11.55} {7.4 10.65 8.1 11.35}
    foreach column {1 4} {
        pdet::drop $column {6.9 10.3 8.6 13.0} {7.15 10.45 8.64 11.55} {7.4 10.65 8.1 11.35}
    }
    foreach {from to} {0 1 5 4} {
        set a [pdet::x $from 8.4]
        set b [pdet::x $to 1.2]
        rect m6 [expr {min($a, $b)}] [expr {$upper - 3.7}] [expr {max($a, $b)}] [expr {$upper + 3.7}]
    }

    # port capacitors up from the lower row, the replica's down from the upper row, CB up; an
    # island over a lower plate keeps 0.26 um from it, since the plate is a wide line (M5.e)
    pdet::drop 0 {6.9 9.0 8.6 11.2} {7.15 10.16 8.64 10.95} {7.4 10.2 8.1 10.9}
    pdet::drop 5 {6.9 9.0 8.6 11.2} {7.15 10.16 8.64 10.95} {7.4 10.2 8.1 10.9}
    pdet::drop 3 {1.0 10.75 2.7 13.0} {1.25 11.0 2.45 11.8} {1.5 11.05 2.2 11.75}
    pdet::drop 3 {6.9 9.0 8.6 11.2} {7.15 10.16 8.64 10.95} {7.4 10.2 8.1 10.9}

    # gate jumpers on Metal3 from each coupling capacitor to its branch's gate riser
    foreach {from to y} {0 1 10.5 5 4 10.5 3 2 11.4} {
        set a [pdet::x $from [expr {$from == 3 ? 1.85 : 7.9}]]
        set b [pdet::x $to 1.55]
        rect m3 [expr {min($a, $b)}] [expr {$y - 0.4}] [expr {max($a, $b)}] [expr {$y + 0.4}]
        pdet::via $to via2 1.55 $y
    }

    # CB's island on the nbias riser of the bias column, up to the nbias bus
    pdet::rect 3 m2 8.44 10.16 8.64 20.45

    # vss plates down to the ring: the upper row over the top side, the lower row the bottom;
    # the stacks keep clear of the pin risers
    set top_edge [expr {$height - $ring}]
    foreach column {0 1 2 3 4 5} {
        pdet::rect $column m5 0.2 [expr {$upper + 4.6}] 9.4 [expr {$height - 0.2}]
        set x0 [expr {$column == 0 ? 4.0 : ($column == 5 ? 6.0 : 2.0)}]
        pdet::stack $column 1 5 $x0 [expr {$top_edge + 0.05}] [expr {$x0 + 2.8}] [expr {$height - 0.25}]
        if {$column != 2 && $column != 3} {
            continue
        }
        pdet::rect $column m5 0.2 0.2 9.4 [expr {$lower - 4.6}]
        pdet::stack $column 1 5 2.0 0.25 5.0 [expr {$ring - 0.05}]
    }
}

# rhigh bars: RG heads on the nbias bus along the top; RB1 and RB2 in series through the nmid
# bus, which runs along the bottom below the heads
proc draw_pdet_bias {} {
    namespace upvar pdet bar_y bar_y
    set head_low [expr {$bar_y - 9.24}]
    set head_high [expr {$bar_y + 9.24}]

    rect m3 [pdet::x 0 3.0] [expr {$head_high - 0.25}] [pdet::x 4 0.4] [expr {$head_high + 0.25}]
    foreach column {1 2 3 4} {
        pdet::via $column via2 0.75 $head_high
    }
    pdet::via 3 via2 8.54 $head_high

    # nmid: RB1's lower head in column 0 to RB2's in column 3
    set bus_low 1.25
    set bus_high 1.52
    rect m3 [pdet::x 0 0.55] $bus_low [pdet::x 3 0.95] $bus_high
    foreach column {0 3} {
        pdet::via $column via2 0.75 $head_low
        pdet::rect $column m3 0.6 $bus_low 0.9 $head_low
    }
}

# den inverter, RB1's switch and nbias's pull-down in one row above column 0's dummy follower,
# in absolute coordinates
proc draw_pdet_enable {small_n small_p} {
    set y 16.0
    place $small_n MNI 3.4 $y
    place $small_n MNB 4.8 $y
    place $small_p MPI 6.9 $y
    place $small_p MPE 8.3 $y

    # well and its tap
    rect nwell 6.0 14.0 9.4 17.1
    rect nsd 7.0 14.35 9.1 14.95
    rect nsc 7.15 14.5 8.95 14.8
    rect m1 7.0 14.35 9.1 14.95

    # vss: NMOS sources down to the ring through a Metal1 strip at the column's right side
    foreach x {3.4 4.8} {
        rect m1 [expr {$x + 0.125}] 14.3 [expr {$x + 0.385}] [expr {$y - 0.2}]
    }
    rect m1 3.5 14.3 6.3 14.6
    rect m1 6.0 13.7 6.3 14.6
    rect m1 6.0 13.7 6.85 14.0
    rect m1 6.165 13.2 6.425 14.0

    # vdd: PMOS sources and the tap, down to the vdd bus
    foreach x {6.9 8.3} {
        rect m1 [expr {$x + 0.125}] 14.9 [expr {$x + 0.385}] [expr {$y - 0.4}]
    }
    stack 1 3 8.2 14.4 9.0 14.9
    rect m3 8.2 12.15 9.0 14.9

    # den: both gates, up to the pin
    via via1 3.4 16.45
    via via1 6.9 16.7
    rect m2 6.8 16.55 7.0 17.55
    rect m2 3.25 17.25 7.0 17.55
    rect m2 3.25 16.3 3.55 22.0

    # denb: both drains and both gates on a Metal3 bar
    foreach x {3.145 6.645} {
        via via1 $x 15.9
        via via2 $x 15.9
        rect m2 [expr {$x - 0.15}] 15.45 [expr {$x + 0.15}] 16.05
        rect m3 [expr {$x - 0.15}] 15.75 [expr {$x + 0.15}] 17.25
    }
    foreach {x pad} {4.8 16.45 8.3 16.7} {
        via via1 $x $pad
        via via2 $x $pad
        rect m2 [expr {$x - 0.15}] [expr {$pad - 0.15}] [expr {$x + 0.15}] [expr {$pad + 0.4}]
        rect m3 [expr {$x - 0.15}] $pad [expr {$x + 0.15}] 17.25
    }
    rect m3 2.995 16.95 8.45 17.25

    # nbias: MNB drain up to the bus on Metal4
    via via1 4.545 15.85
    via via2 4.545 15.85
    rect m2 4.395 15.45 4.695 16.0
    stack 3 4 4.3 15.55 4.8 16.05
    rect m4 4.3 15.55 4.8 20.49
    stack 3 4 4.3 19.99 4.8 20.49

    # ntop: MPE drain to RB1's upper head
    via via1 8.045 15.85
    rect m2 7.55 15.7 8.195 16.0
    rect m2 7.55 15.7 7.75 18.05
    via via2 7.65 17.9
    rect m3 1.8 17.75 7.8 18.05
    via via2 1.95 17.9
    rect m2 1.85 17.75 2.05 20.425
}

# Drain switches of in, ref and out, between the rhigh bar and the follower: MPD in a well of
# its own above the vdd bus with the tap below it, MND above it with its source up to the ring.
# Both gates share one Metal1 line, which denb reaches from a Metal3 bar along the row at the
# height of the enable devices' denb bar.
proc draw_pdet_switches {switch_p pull_down} {
    namespace upvar pdet vdd_y vdd_y height height ring ring
    set x 3.0
    set switch_y 15.0
    set pull_down_y 17.6
    set denb_y 17.1

    foreach column {1 2 4} branch {IN REF OUT} {
        place $switch_p MPD$branch [pdet::x $column $x] $switch_y
        place $pull_down MND$branch [pdet::x $column $x] $pull_down_y

        # well and its tap, tied with MPD's source to the vdd bus
        pdet::rect $column nwell 2.1 12.45 3.9 16.45
        pdet::rect $column nsd 2.35 12.75 2.95 13.25
        pdet::rect $column nsc 2.5 12.9 2.8 13.1
        pdet::rect $column m1 2.35 12.75 2.95 13.25
        pdet::rect $column m1 2.615 12.25 2.875 14.0
        pdet::via $column via1 2.745 $vdd_y
        pdet::via $column via2 2.745 $vdd_y

        # drains: MPD's below, MND's above, onto the follower's drain strip
        pdet::rect $column m1 3.125 14.75 5.225 15.05
        pdet::rect $column m1 3.125 17.55 5.225 17.85
        pdet::rect $column m1 4.965 17.2 5.225 17.85

        # gates on denb
        pdet::rect $column m1 2.87 16.045 3.13 17.305
        pdet::via $column via1 $x 16.65
        pdet::via $column via2 $x 16.65
        pdet::rect $column m3 2.85 16.5 3.15 [expr {$denb_y + 0.15}]

        # MND's source up to the ring
        pdet::rect $column m1 2.615 17.8 2.875 [expr {$height - $ring + 0.05}]
    }

    # denb from the enable devices' bar along the row
    rect m3 8.4 [expr {$denb_y - 0.15}] [pdet::x 4 2.85] [expr {$denb_y + 0.15}]
}

# pins in the schematic's order: name layer x0 y0 x1 y1
proc pdet_pins {} {
    namespace upvar pdet width width height height ring ring row_y row_y
    lassign $row_y lower upper
    set top [expr {$height - 1.0}]

    # the port capacitors' bottom plates out to the side edges
    rect m5 0 [expr {$lower - 1.0}] 1.5 [expr {$lower + 1.0}]
    rect m5 [expr {$width - 1.5}] [expr {$lower - 1.0}] $width [expr {$lower + 1.0}]

    # vdet risers from the rppd heads, vdd riser from the bus
    foreach column {1 2 4} {
        pdet::rect $column m2 8.39 [expr {$upper + 1.8}] 8.69 $height
    }
    rect m3 [pdet::x 5 4.5] 12.15 [pdet::x 5 3.5] $height

    set pins [list rfin m5 0 [expr {$lower - 1.0}] 1.0 [expr {$lower + 1.0}] \
                  rfout m5 [expr {$width - 1.0}] [expr {$lower - 1.0}] $width [expr {$lower + 1.0}] \
                  den m2 3.25 $top 3.55 $height]
    foreach name {vdet_in vdet_out vdet_ref} column {1 4 2} {
        set a [pdet::x $column 8.39]
        set b [pdet::x $column 8.69]
        lappend pins $name m2 [expr {min($a, $b)}] $top [expr {max($a, $b)}] $height
    }
    set a [pdet::x 5 4.5]
    set b [pdet::x 5 3.5]
    lappend pins vdd m3 [expr {min($a, $b)}] $top [expr {max($a, $b)}] $height
    lappend pins vss m3 24.0 0 28.0 $ring
    return $pins
}
