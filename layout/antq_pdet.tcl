# antq_pdet: detector pair and replica, origin at the lower-left corner of the substrate ring

# Six columns of 9.6 um: a dummy column at each end, then in, ref, bias and out. Each column
# holds a sink at the bottom, a follower above it, a vertical rhigh bar at one side and the
# rppd output resistor at the other. ref and out are mirror images of bias and in, so the
# layout is symmetric about the centre line. Two rows of 8 um MIMs cover the devices.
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
    variable sink_y 4.9
    variable follower_y 11.3
    variable riso_x 8.54
    variable riso_y 16.7

    # MIM rows: centres of the lower and upper row
    variable row_y {5.3 16.7}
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

# TopMetal1 from a MIM's top plate down to a Metal5 island and a stack to Metal2; via5 is
# the TopVia1 area, centred in the island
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
        fet_x fet_x sink_y sink_y follower_y follower_y riso_x riso_x riso_y riso_y row_y row_y

    start antq_pdet
    set plain {topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
    set sink [magic::gencell_makecell sg13g2::sg13_lv_nmos w 6 l 6 nf 1 {*}$plain]
    set follower [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 0.13 nf 2 {*}$plain]
    set bar [magic::gencell_makecell sg13g2::rhigh w 0.5 l 18 bar 0 guard 0]
    set riso [magic::gencell_makecell sg13g2::rppd w 0.5 l 3.5 bar 0 guard 0]
    set small_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 {*}$plain]
    set small_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 {*}$plain]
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

    # devices: column 0 and 5 hold the dummies, 1 in, 2 ref, 3 bias (MBS, MBF), 4 out
    set names {{DS0 DF0 RB1} {MSIN MFIN RGIN RIIN} {MSREF MFREF RGREF RIREF} {MBS MBF RB2}
               {MSOUT MFOUT RGOUT RIOUT} {DS5 DF5}}
    foreach column {0 1 2 3 4 5} group $names {
        lassign $group sink_name follower_name bar_name riso_name
        place $sink $sink_name [pdet::x $column $fet_x] $sink_y
        place $follower $follower_name [pdet::x $column $fet_x] $follower_y
        if {$bar_name ne ""} {
            place $bar $bar_name [pdet::x $column $bar_x] $bar_y
        }
        if {$riso_name ne ""} {
            place $riso $riso_name [pdet::x $column $riso_x] $riso_y
        }
    }

    # MIMs: the upper row couples the ports, the lower row filters, CF of each branch spans both
    set upper {CCIN CFINA CFREFA CCREF CFOUTA CCOUT}
    set lower {"" CFINB CFREFB CB CFOUTB ""}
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

    label_ports [pdet_pins]
    finish antq_pdet
}

# Sinks: source to the ring, drain up to the follower's sources, gates on one nsink bar
proc draw_pdet_sinks {} {
    namespace upvar pdet sink_y sink_y
    set strip_bottom [expr {$sink_y - 3.025}]
    set strip_top [expr {$sink_y + 2.835}]
    set bar_bottom [expr {$sink_y + 3.045}]
    set bar_top [expr {$sink_y + 3.205}]

    foreach column {0 1 2 3 4 5} {
        pdet::rect $column m1 2.03 0.5 2.29 $strip_bottom
        if {$column == 0 || $column == 5} {
            # dummy: drain and gate on vss too
            pdet::rect $column m1 8.41 0.5 8.67 $strip_bottom
            pdet::rect $column m1 2.03 $strip_top 2.4 $bar_top
            continue
        }
        pdet::via $column via1 8.54 [expr {$strip_top - 0.235}]
    }

    # nsink bar over the gates of the four active sinks; MBS is the diode
    rect m1 [pdet::x 1 2.37] $bar_bottom [pdet::x 4 2.37] $bar_top
    pdet::rect 3 m1 8.3 $bar_bottom 8.67 $bar_top
    pdet::rect 3 m1 8.41 [expr {$strip_top - 0.1}] 8.67 $bar_top
}

# Followers: sources joined on Metal2 and down to the sink's drain, drain to vdd, gate to the
# rhigh bar's lower head through a riser at the column's edge
proc draw_pdet_followers {} {
    namespace upvar pdet sink_y sink_y follower_y follower_y bar_y bar_y riso_y riso_y
    set strip_bottom [expr {$follower_y - 2.025}]
    set strip_top [expr {$follower_y + 1.835}]
    set pad_bottom [expr {$follower_y + 2.045}]
    set pad_top [expr {$follower_y + 2.205}]
    set sink_via [expr {$sink_y + 2.6}]
    set source_y 9.6
    set vdd_y 12.4
    set gate_y 13.5
    set head_bottom [expr {$bar_y - 9.425}]
    set head_top [expr {$bar_y - 9.055}]
    set riso_head [expr {$riso_y - 1.805}]

    foreach column {0 1 2 3 4 5} {
        # both gate pads on one bar
        pdet::rect $column m1 4.965 $pad_bottom 5.735 $pad_top
        if {$column == 0 || $column == 5} {
            # dummy: strips, gate and the sink dummy's gate on vss
            pdet::rect $column m1 4.71 [expr {$strip_bottom - 0.35}] 5.99 [expr {$strip_bottom + 0.1}]
            pdet::rect $column m1 4.8 [expr {$sink_y + 3.0}] 5.0 [expr {$strip_bottom - 0.3}]
            pdet::rect $column m1 4.71 [expr {$strip_top - 0.05}] 4.97 $pad_top
            continue
        }

        # sources to the sink's drain and on up, the riser being the branch's source node
        pdet::rect $column m2 4.74 [expr {$source_y - 0.15}] 8.64 [expr {$source_y + 0.15}]
        pdet::via $column via1 4.84 $source_y
        pdet::via $column via1 5.86 $source_y
        if {$column == 3} {
            pdet::rect $column m2 8.44 [expr {$sink_via - 0.15}] 8.64 [expr {$source_y + 0.15}]
        } else {
            pdet::rect $column m2 8.44 [expr {$sink_via - 0.15}] 8.64 $riso_head
        }

        # gate pads up to the gate bar on Metal2
        pdet::via $column via1 5.1 $gate_y
        if {$column == 3} {
            # MBF: drain and gate on nbias, joined on Metal2 and out to the nbias riser
            pdet::via $column via1 5.35 $vdd_y
            pdet::rect $column m2 5.2 [expr {$vdd_y - 0.15}] 5.5 [expr {$gate_y + 0.15}]
            pdet::rect $column m2 5.2 [expr {$vdd_y - 0.15}] 8.64 [expr {$vdd_y + 0.15}]
            continue
        }
        pdet::via $column via1 5.35 $vdd_y
        pdet::via $column via2 5.35 $vdd_y
        pdet::rect $column m2 1.45 [expr {$gate_y - 0.15}] 5.25 [expr {$gate_y + 0.15}]
        pdet::rect $column m2 1.45 $head_bottom 1.65 [expr {$gate_y + 0.15}]
        pdet::rect $column m2 0.57 $head_bottom 1.65 $head_top
    }

    # vdd bus over the follower drains, on to the pin and the enable devices
    rect m3 [pdet::x 0 3.0] [expr {$vdd_y - 0.25}] [pdet::x 5 4.0] [expr {$vdd_y + 0.25}]
}

# MIM plates: CF of a branch joins its two plates on TopMetal1 and drops to the source riser,
# the port capacitors and CB drop beside them; bottom plates on vss reach the ring
proc draw_pdet_plates {} {
    namespace upvar pdet width width height height ring ring row_y row_y
    lassign $row_y lower upper

    # CF: one TopMetal1 strip over both plates, dropping onto the source riser
    foreach column {1 2 4} {
        pdet::drop $column {6.9 9.0 8.6 13.0} {7.15 10.45 8.64 11.55} {7.4 10.65 8.1 11.35}
    }

    # port and replica capacitors: upper plate down into the channel; CB up from the lower row
    pdet::drop 0 {6.9 10.75 8.6 13.0} {7.15 11.0 8.35 11.8} {7.4 11.05 8.1 11.75}
    pdet::drop 5 {6.9 10.75 8.6 13.0} {7.15 11.0 8.35 11.8} {7.4 11.05 8.1 11.75}
    pdet::drop 3 {1.0 10.75 2.7 13.0} {1.25 11.0 2.45 11.8} {1.5 11.05 2.2 11.75}
    pdet::drop 3 {6.9 9.0 8.6 11.2} {7.15 10.11 8.64 10.9} {7.4 10.15 8.1 10.85}

    # gate jumpers on Metal3 from each coupling capacitor to its branch's gate riser
    foreach {from to} {0 1 3 2 5 4} {
        set a [pdet::x $from 7.75]
        if {$from == 3} {
            set a [pdet::x $from 1.85]
        }
        set b [pdet::x $to 1.55]
        rect m3 [expr {min($a, $b)}] 11.0 [expr {max($a, $b)}] 11.8
        pdet::via $to via2 1.55 11.4
    }

    # CB's island on the nbias riser of the bias column, up to the nbias bus
    pdet::rect 3 m2 8.44 10.11 8.64 20.45

    # vss plates down to the ring: the upper row over the top side, the lower row the bottom
    set top_edge [expr {$height - $ring}]
    foreach column {1 2 3 4} {
        pdet::rect $column m5 0.2 [expr {$upper + 4.6}] 9.4 [expr {$height - 0.2}]
        pdet::stack $column 1 5 2.0 [expr {$top_edge + 0.05}] 5.0 [expr {$height - 0.25}]
        pdet::rect $column m5 0.2 0.2 9.4 [expr {$lower - 4.6}]
        pdet::stack $column 1 5 2.0 0.25 5.0 [expr {$ring - 0.05}]
    }
}

# rhigh bars: RG heads on the nbias bus, RB1 and RB2 in series through the nmid bus
proc draw_pdet_bias {} {
    namespace upvar pdet bar_y bar_y
    set head_low [expr {$bar_y - 9.24}]
    set head_high [expr {$bar_y + 9.24}]

    # nbias bus along the top, from RG of in to RG of out
    rect m3 [pdet::x 0 3.0] [expr {$head_high - 0.25}] [pdet::x 4 0.4] [expr {$head_high + 0.25}]
    foreach column {1 2 3 4} {
        pdet::via $column via2 0.75 $head_high
    }
    pdet::via 3 via2 8.54 $head_high

    # nmid bus along the bottom between the lower heads of RB1 and RB2
    rect m3 [pdet::x 0 0.45] [expr {$head_low - 0.25}] [pdet::x 3 1.05] [expr {$head_low + 0.25}]
    pdet::via 0 via2 0.75 $head_low
    pdet::via 3 via2 0.75 $head_low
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

    # vss: NMOS sources down to the dummy follower's gate bar
    foreach x {3.4 4.8} {
        rect m1 [expr {$x + 0.125}] 14.3 [expr {$x + 0.385}] [expr {$y - 0.2}]
    }
    rect m1 3.5 14.3 6.5 14.6
    rect m1 6.2 13.4 6.5 14.6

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

# pins in the schematic's order: name layer x0 y0 x1 y1
proc pdet_pins {} {
    namespace upvar pdet width width height height ring ring riso_x riso_x row_y row_y
    set upper [lindex $row_y 1]
    set top [expr {$height - 1.0}]

    # the port capacitors' bottom plates out to the side edges
    rect m5 0 [expr {$upper - 4.6}] 1.5 [expr {$upper + 4.6}]
    rect m5 [expr {$width - 1.5}] [expr {$upper - 4.6}] $width [expr {$upper + 4.6}]

    # vdet risers from the rppd heads, vdd riser from the bus
    foreach column {1 2 4} {
        pdet::rect $column m2 8.39 [expr {[lindex $row_y 1] + 1.8}] 8.69 $height
    }
    rect m3 [pdet::x 5 4.5] 12.15 [pdet::x 5 3.5] $height

    set pins [list rfin m5 0 [expr {$upper - 2.0}] 1.0 [expr {$upper + 2.0}] \
                  rfout m5 [expr {$width - 1.0}] [expr {$upper - 2.0}] $width [expr {$upper + 2.0}] \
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
