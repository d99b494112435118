# antq_bias: bias DAC and PMOS mirror

proc draw_antq_bias {} {
    units microns
    snap internal

    # floorplan (um), origin at the lower left corner of the substrate ring
    set width 124.0
    set height 24.2
    set ring 1.0
    set vss_strap 2.0
    set pitch 2.9
    set column0 6.0
    set switch_y 15.0
    set unit_y 18.0
    set rail {20.6 22.6}
    set track_top 13.8
    set track_pitch 0.8
    set track_half 0.2
    set inverter_x {7.0 10.0 13.0 16.0 19.0}
    set inverter_n 3.0
    set inverter_p 4.5
    set inverter_rail {5.3 6.0}
    set mirror_x {23.5 27.5}
    set mirror_y 4.8
    set replica_x 118.5
    set replica_y 12.675

    # Metal3 risers at the two ends of the array
    set vdd_riser 2.0
    set bias_risers {3.0 122.0}
    set pgate_risers {4.0 115.4}

    # D dummy, R reference unit, a digit is an output unit of that bit
    set order {D 4 3 4 R 4 2 4 3 1 3 4 2 4 R 4 3 4 0 R 4 3 4 R 4 2 4 3 1 3 4 2 4 R 4 3 4 D}
    set column_last [expr {$column0 + $pitch * ([llength $order] - 1)}]

    # Metal2 tracks under the switches, top to bottom
    set tracks {bias pgate b0_n b1_n b2_n b3_n b4_n vss}
    foreach net $tracks {
        set track($net) [expr {$track_top - $track_pitch * [lsearch $tracks $net]}]
    }

    # terminal metal of the placed cells, measured from their origin
    set unit_sd 2.06
    set unit_gate -1.125
    set switch_sd 0.125
    set switch_gate 0.13
    set mirror_sd 1.19
    set mirror_top 2.045

    load antq_bias
    box values -10 -10 [expr {$width + 10}] [expr {$height + 10}]
    select area
    delete
    erase labels
    select clear

    # device cells, one gate contact each and no generator vias
    set plain {topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
    set unit [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 4 nf 1 {*}$plain]
    set switch [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 {*}$plain]
    set inverter_nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 {*}$plain]
    set mirror [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 2 nf 1 {*}$plain]
    set replica [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 6 conn_gates 1 {*}$plain]
    load antq_bias

    # substrate ring, wide at the bottom as the vss strap
    rect m1 0 0 $width $vss_strap
    foreach {x0 y0 x1 y1} [list 0 0 $ring $height  [expr {$width - $ring}] 0 $width $height \
                               0 [expr {$height - $ring}] $width $height  0 0 $width $ring] {
        rect m1 $x0 $y0 $x1 $y1
        rect psd [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
        rect psc [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}]
    }

    # array well, vdd rail and its ntap row
    lassign $rail rail_bottom rail_top
    set well_left [expr {$column0 - 1.4}]
    set well_right [expr {$column_last + 1.7}]
    set tap_y [expr {($rail_bottom + $rail_top) / 2.0}]
    rect nwell $well_left [expr {$switch_y - 0.8}] $well_right [expr {$rail_top - 0.2}]
    rect m1 [expr {$vdd_riser - 0.3}] $rail_bottom $well_right $rail_top
    rect nsd [expr {$well_left + 0.4}] [expr {$tap_y - 0.25}] [expr {$well_right - 0.4}] [expr {$tap_y + 0.25}]
    rect nsc [expr {$well_left + 0.55}] [expr {$tap_y - 0.1}] [expr {$well_right - 0.55}] [expr {$tap_y + 0.1}]

    # pgate line through the unit gates
    rect m2 [expr {[lindex $pgate_risers 0] - 0.2}] [expr {$unit_y - 0.3}] \
        [expr {[lindex $pgate_risers 1] + 0.2}] [expr {$unit_y + 0.3}]

    # unit columns: source on top, its switch below
    set count [dict create]
    set reference 0
    foreach kind $order column [lsearch -all $order *] {
        set x [expr {$column0 + $pitch * $column}]
        switch -- $kind {
            D {
                set source DU$column
                set gated DS$column
            }
            R {
                incr reference
                set source MR$reference
                set gated MT$reference
                set drain_net pgate
                set gate_net vss
            }
            default {
                dict incr count $kind
                set source MU${kind}_[dict get $count $kind]
                set gated MS${kind}_[dict get $count $kind]
                set drain_net bias
                set gate_net b${kind}_n
            }
        }
        place $unit $source $x $unit_y 270
        place $switch $gated $x $switch_y 270

        # dummy: every terminal on vdd
        if {$kind eq "D"} {
            rect m1 [expr {$x - 1.205}] [expr {$switch_y - 0.385}] [expr {$x + 1.025}] $rail_bottom
            continue
        }

        # unit drain to switch source, unit source to the rail
        rect m1 [expr {$x - 0.335}] [expr {$switch_y + $switch_sd}] [expr {$x + 0.525}] [expr {$unit_y - $unit_sd}]
        rect m1 [expr {$x - 0.835}] [expr {$unit_y + $unit_sd}] [expr {$x + 1.025}] $rail_bottom

        # unit gate to the pgate line
        via via1 [expr {$x + $unit_gate}] $unit_y 0.1 0.15

        # switch drain and gate down to their tracks
        set drain_track $track($drain_net)
        set gate_track $track($gate_net)
        rect m1 [expr {$x - 0.055}] [expr {$drain_track - $track_half}] [expr {$x + 0.245}] [expr {$switch_y - $switch_sd}]
        rect m1 [expr {$x - 0.775}] [expr {$gate_track - $track_half}] [expr {$x - 0.545}] [expr {$switch_y + $switch_gate}]
        via via1 [expr {$x + 0.095}] $drain_track
        via via1 [expr {$x - 0.66}] $gate_track
    }

    # tracks: bit lines span the array, bias reaches the replica, vss the ring
    foreach net {b0_n b1_n b2_n b3_n b4_n} {
        set y $track($net)
        rect m2 [expr {$column0 - 1.5}] [expr {$y - $track_half}] [expr {$column_last + 1.0}] [expr {$y + $track_half}]
    }
    foreach {net x0 x1} [list bias [lindex $bias_risers 0] [lindex $bias_risers 1] \
                             pgate [lindex $pgate_risers 0] [lindex $pgate_risers 1]] {
        set y $track($net)
        rect m2 [expr {$x0 - 0.2}] [expr {$y - $track_half}] [expr {$x1 + 0.2}] [expr {$y + $track_half}]
    }
    set y $track(vss)
    rect m2 0.2 [expr {$y - $track_half}] [expr {$width - 0.2}] [expr {$y + $track_half}]
    via via1 [expr {$ring / 2.0}] $y
    via via1 [expr {$width - $ring / 2.0}] $y

    # pgate and bias risers, bias strap along the top edge
    foreach x $pgate_risers {
        rect m3 [expr {$x - 0.2}] [expr {$track(pgate) - 0.2}] [expr {$x + 0.2}] [expr {$unit_y + 0.2}]
        via via2 $x $track(pgate)
        via via2 $x $unit_y
    }
    foreach x $bias_risers {
        rect m3 [expr {$x - 0.2}] [expr {$track(bias) - 0.2}] [expr {$x + 0.2}] $height
        via via2 $x $track(bias)
    }
    rect m3 0 [expr {$height - $ring}] $width $height

    # replica: inner diffusions and gates on bias, outer ones on vss as the schematic's as/ad assume
    place $replica MD $replica_x $replica_y 0
    rect m1 [expr {$replica_x - 1.53}] [expr {$replica_y + 1.045}] [expr {$replica_x + 1.53}] [expr {$track(bias) + 0.2}]
    rect m1 [expr {$replica_x - 1.66}] [expr {$replica_y - 1.7}] [expr {$width - $ring}] [expr {$replica_y - 1.3}]
    foreach finger {-3 -2 -1 0 1 2 3} {
        set x [expr {$replica_x + 0.51 * $finger}]
        if {$finger % 2 == 0} {
            rect m1 [expr {$x - 0.13}] [expr {$replica_y + 0.835}] [expr {$x + 0.13}] [expr {$replica_y + 1.045}]
            via via1 $x [expr {$track(bias) + 0.05}] 0.15 0.1
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$replica_y - 1.3}] [expr {$x + 0.13}] [expr {$replica_y - 1.025}]
        }
    }

    # bit inverters: nmos below, pmos above in a well of their own
    lassign $inverter_rail inverter_rail_bottom inverter_rail_top
    set inverter_left [expr {[lindex $inverter_x 0] - 1.0}]
    set inverter_right [expr {[lindex $inverter_x end] + 1.0}]
    set tap_y [expr {($inverter_rail_bottom + $inverter_rail_top) / 2.0}]
    rect nwell $inverter_left [expr {$inverter_p - 0.72}] $inverter_right [expr {$inverter_rail_top + 0.2}]
    rect m1 [expr {$vdd_riser - 0.3}] $inverter_rail_bottom [expr {$inverter_right - 0.2}] $inverter_rail_top
    rect nsd [expr {$inverter_left + 0.3}] [expr {$tap_y - 0.2}] [expr {$inverter_right - 0.3}] [expr {$tap_y + 0.2}]
    rect nsc [expr {$inverter_left + 0.45}] [expr {$tap_y - 0.08}] [expr {$inverter_right - 0.45}] [expr {$tap_y + 0.08}]
    foreach x $inverter_x bit {0 1 2 3 4} {
        place $inverter_nmos MIN$bit $x $inverter_n 0
        place $switch MIP$bit $x $inverter_p v

        # sources to the rails
        rect m1 [expr {$x + 0.125}] $vss_strap [expr {$x + 0.385}] [expr {$inverter_n - 0.275}]
        rect m1 [expr {$x + 0.125}] [expr {$inverter_p + 0.525}] [expr {$x + 0.385}] $inverter_rail_bottom

        # gates joined, input from the bottom edge
        set y_in [expr {$inverter_n + 0.625}]
        rect m1 [expr {$x - 0.13}] [expr {$inverter_n + 0.295}] [expr {$x + 0.13}] [expr {$inverter_p - 0.545}]
        rect m1 [expr {$x - 0.13}] [expr {$inverter_n + 0.3}] [expr {$x + 0.4}] [expr {$inverter_p - 0.55}]
        via via1 [expr {$x + 0.255}] $y_in
        rect m2 [expr {$x + 0.155}] 0 [expr {$x + 0.355}] $y_in

        # drains joined on Metal2, output up to its track on Metal3
        set x_out [expr {$x - 0.255}]
        set y_out $track(b${bit}_n)
        rect m2 [expr {$x_out - 0.1}] [expr {$inverter_n - 0.27}] [expr {$x_out + 0.1}] [expr {$inverter_p + 0.45}]
        via via1 $x_out [expr {$inverter_n - 0.095}] 0.1 0.125
        via via1 $x_out [expr {$inverter_p + 0.1}] 0.1 0.15
        via via2 $x_out [expr {$inverter_p + 0.3}]
        rect m3 [expr {$x_out - 0.15}] [expr {$inverter_p + 0.15}] [expr {$x_out + 0.15}] [expr {$y_out + 0.2}]
        via via2 $x_out $y_out
    }

    # inverter supply from the array's vdd rail
    rect m3 [expr {$vdd_riser - 0.2}] [expr {$tap_y - 0.25}] [expr {$vdd_riser + 0.2}] [expr {$rail_bottom + 1.0}]
    foreach y [list $tap_y [expr {$rail_bottom + 0.8}]] {
        via via1 $vdd_riser $y 0.1 0.2
        via via2 $vdd_riser $y 0.1 0.2
    }

    # input mirror, sources facing each other on vss
    lassign $mirror_x mn1 mn2
    place $mirror MN1 $mn1 $mirror_y 0
    place $mirror MN2 $mn2 $mirror_y h
    foreach x [list [expr {$mn1 + $mirror_sd}] [expr {$mn2 - $mirror_sd}]] {
        rect m1 [expr {$x - 0.13}] $vss_strap [expr {$x + 0.13}] [expr {$mirror_y - 2.025}]
    }
    rect m1 [expr {$mn1 - 1.32}] [expr {$mirror_y + $mirror_top}] [expr {$mn2 + 0.98}] [expr {$mirror_y + 2.5}]

    # MN1 drain and both gates on iref, up from the pin on Metal2
    set x_iref [expr {$mn1 - $mirror_sd}]
    rect m2 [expr {$x_iref - 0.1}] 0 [expr {$x_iref + 0.1}] [expr {$mirror_y + 2.4}]
    via via1 $x_iref $mirror_y 0.1 0.2
    via via1 $x_iref [expr {$mirror_y + 2.25}]

    # MN2 drain up to the pgate track
    set x_pgate [expr {$mn2 + $mirror_sd}]
    via via1 $x_pgate $mirror_y 0.1 0.2
    via via2 $x_pgate $mirror_y 0.1 0.2
    rect m3 [expr {$x_pgate - 0.15}] [expr {$mirror_y - 0.3}] [expr {$x_pgate + 0.15}] [expr {$track(pgate) + 0.2}]
    via via2 $x_pgate $track(pgate)

    # ports, in the schematic's order
    set ports [list iref m2 [expr {$x_iref - 0.1}] 0 [expr {$x_iref + 0.1}] 0.4]
    foreach x $inverter_x bit {0 1 2 3 4} {
        lappend ports b$bit m2 [expr {$x + 0.155}] 0 [expr {$x + 0.355}] 0.4
    }
    lappend ports bias m3 0 [expr {$height - $ring}] 2.0 $height
    lappend ports vdd m1 40.0 $rail_bottom 44.0 $rail_top
    lappend ports vss m1 40.0 0 44.0 $vss_strap
    label_ports $ports

    finish antq_bias
}
