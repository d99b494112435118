# antq_qcell: Q-enhancement cell, origin at the lower-left corner of the substrate ring

proc draw_antq_qcell {} {
    # outline
    set width 72.0
    set height 109.0
    set ring 1.2

    # supply straps along the bottom edge, vias kept off the labelled ends
    set vss_top 3.0
    set vdd_bottom 3.5
    set vdd_top 6.5
    set strap_end 2.0

    # device origins (generator cells are centred on their origin)
    set c1_x 32.2
    set c1_y 76.8
    set c2_x 20.45
    set c2_y 26.35
    set fet_x 52.0
    set fet_y 41.0
    set r1_x 44.0
    set r1_y 37.0
    set r2_x 52.0
    set r2_y 44.0
    set r3_x 51.5
    set r3_y 8.0

    # MC under C2: 14 fingers of 18 um at L = 2 um, its substrate tie below it (LU.b, 20 um)
    set mc_y 15.0
    set mc_fingers 14
    set mc_pitch 2.38
    set mc_first -16.66
    set tie_bottom 4.0

    # transistor strips: S/D strip k at -6.12 + k pitch, tap on the even ones
    set fingers 24
    set pitch 0.51

    # plate edges: Metal5 bottom plates 0.6 um outside the MIM, TopMetal1 top plates 0.2 um inside
    set c1_plate_bottom [expr {$c1_y - 30.6}]
    set c1_top_plate [expr {$c1_y + 29.8}]
    set c2_plate_bottom [expr {$c2_y - 18.85}]
    set c2_top_plate [expr {$c2_y - 18.05}]

    # port columns and feeds
    set res_left 40.0
    set res_right 50.0
    set res_bottom 80.0
    set tap_left 64.5
    set tap_right 70.5
    set tap_bottom 37.5
    set bias_x 44.0
    set c2_vss_left 5.0
    set c2_drain_left 20.0
    set c2_feed 10.0

    start antq_qcell

    # devices
    # The generator stops cap_cmim at 30 um a side, but the kit allows 5625 um2 per MIM (MIM.g).
    place [magic::gencell_makecell sg13g2::cap_cmim w 60 l 60] C1 $c1_x $c1_y
    place [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5] C2 $c2_x $c2_y
    set transistor [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf $fingers \
                        topc 1 botc 0 viadrn 0 viagate 0]
    place $transistor M1 $fet_x $fet_y
    place [magic::gencell_makecell sg13g2::rhigh w 0.5 l 15 bar 0 guard 0] R1 $r1_x $r1_y
    place [magic::gencell_makecell sg13g2::rppd w 1 l 1.1 bar 0 guard 0] R2 $r2_x $r2_y
    place [magic::gencell_makecell sg13g2::rppd w 2 l 0.66 bar 0 guard 0] R3 $r3_x $r3_y
    place [magic::gencell_makecell sg13g2::sg13_lv_nmos w 18 l 2 nf $mc_fingers \
               topc 1 botc 0 viadrn 0 viagate 0 viasrc 0] MC $c2_x $mc_y

    # substrate ring
    set right [expr {$width - $ring}]
    set top [expr {$height - $ring}]
    foreach {x0 y0 x1 y1} [list 0 0 $width $ring  0 $top $width $height \
                               0 0 $ring $height  $right 0 $width $height] {
        rect m1 $x0 $y0 $x1 $y1
        set x0 [expr {max($x0, 0.2)}]
        set y0 [expr {max($y0, 0.2)}]
        set x1 [expr {min($x1, $width - 0.2)}]
        set y1 [expr {min($y1, $height - 0.2)}]
        rect psd $x0 $y0 $x1 $y1
        rect psc [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    }

    # vss and vdd straps
    foreach layer {m1 m2 m3} {
        rect $layer 0 0 $width $vss_top
    }
    stack 1 3 $strap_end 0 [expr {$width - $strap_end}] $vss_top
    foreach layer {m2 m3} {
        rect $layer 0 $vdd_bottom $width $vdd_top
    }
    stack 2 3 $strap_end $vdd_bottom [expr {$width - $strap_end}] $vdd_top

    # gate bar over the top poly contacts
    rect m1 [expr {$fet_x - 6.0}] [expr {$fet_y + 1.045}] \
        [expr {$fet_x + 6.0}] [expr {$fet_y + 1.5}]

    # tap: the 13 strips with the outer ends, down to an M1 bar
    for {set k 0} {$k <= $fingers} {incr k 2} {
        set x [expr {$fet_x - 6.12 + $k * $pitch}]
        rect m1 [expr {$x - 0.13}] [expr {$fet_y - 1.4}] [expr {$x + 0.13}] [expr {$fet_y - 1.0}]
    }
    rect m1 [expr {$fet_x - 6.25}] [expr {$fet_y - 1.9}] [expr {$tap_left + 0.1}] [expr {$fet_y - 1.4}]

    # drain: the 12 inner strips on M2, down to an M2 bar and an M3 run to R3's top head
    for {set k 1} {$k < $fingers} {incr k 2} {
        set x [expr {$fet_x - 6.12 + $k * $pitch}]
        rect m2 [expr {$x - 0.1}] [expr {$fet_y - 2.2}] [expr {$x + 0.1}] [expr {$fet_y - 1.0}]
    }
    rect m2 [expr {$fet_x - 5.71}] [expr {$fet_y - 3.0}] [expr {$fet_x + 5.71}] [expr {$fet_y - 2.2}]
    stack 2 3 [expr {$fet_x - 2.0}] [expr {$fet_y - 3.0}] [expr {$fet_x + 1.0}] [expr {$fet_y - 2.2}]
    set r3_top [expr {$r3_y + 0.385}]
    rect m3 [expr {$fet_x - 2.0}] $r3_top [expr {$fet_x + 1.0}] [expr {$fet_y - 2.2}]

    # R3: bottom head on the vdd strap, top head up to the drain run
    rect m2 [expr {$r3_x - 0.93}] [expr {$vdd_top - 0.5}] [expr {$r3_x + 0.93}] [expr {$r3_y - 0.385}]
    stack 2 3 [expr {$r3_x - 0.93}] $r3_top [expr {$r3_x + 0.93}] [expr {$r3_y + 0.755}]

    # MC: every source and drain strip down through its tie to the vss strap
    set mc_bottom [expr {$mc_y - 9.025}]
    for {set k 0} {$k <= $mc_fingers} {incr k} {
        set x [expr {$c2_x + $mc_first + $k * $mc_pitch}]
        rect m1 [expr {$x - 0.13}] [expr {$vss_top - 0.5}] [expr {$x + 0.13}] $mc_bottom
    }
    set tie_left [expr {$c2_x - 16.81}]
    set tie_right [expr {$c2_x + 16.81}]
    rect m1 $tie_left [expr {$tie_bottom - 0.1}] $tie_right [expr {$tie_bottom + 0.9}]
    rect psd $tie_left $tie_bottom $tie_right [expr {$tie_bottom + 0.8}]
    rect psc [expr {$tie_left + 0.15}] [expr {$tie_bottom + 0.15}] \
        [expr {$tie_right - 0.15}] [expr {$tie_bottom + 0.65}]

    # MC gate: a bar over its top poly contacts, on M2 over to the drain run
    set gate_bottom [expr {$mc_y + 9.045}]
    set gate_top [expr {$mc_y + 9.5}]
    rect m1 [expr {$c2_x - 16.5}] $gate_bottom [expr {$c2_x + 16.5}] $gate_top
    set x [expr {$c2_x + 16.2}]
    rect via1 [expr {$x - 0.1}] [expr {$gate_bottom + 0.05}] [expr {$x + 0.1}] [expr {$gate_top - 0.05}]
    rect m2 [expr {$x - 0.25}] $gate_bottom [expr {$fet_x + 1.0}] $gate_top
    stack 2 3 [expr {$fet_x - 2.0}] $gate_bottom [expr {$fet_x + 1.0}] $gate_top

    # substrate tie beside the transistor (LU.b), strapped to the ring
    rect m1 [expr {$fet_x + 3.4}] [expr {$fet_y + 2.3}] $width [expr {$fet_y + 3.3}]
    rect psd [expr {$fet_x + 3.5}] [expr {$fet_y + 2.4}] [expr {$fet_x + 10.5}] [expr {$fet_y + 3.2}]
    rect psc [expr {$fet_x + 3.65}] [expr {$fet_y + 2.55}] [expr {$fet_x + 10.35}] [expr {$fet_y + 3.05}]

    # tap up to TopMetal2 and on to the top edge
    stack 1 7 $tap_left $tap_bottom [expr {$tap_left + 4.0}] [expr {$tap_bottom + 4.0}]
    rect m7 $tap_left $tap_bottom $tap_right $height

    # gate: R2 bottom head onto the gate bar
    rect m1 [expr {$r2_x - 0.4}] [expr {$fet_y + 1.4}] [expr {$r2_x + 0.4}] [expr {$r2_y - 0.8}]

    # loop: R2 and R1 top heads up to the C1 bottom plate, with Via4 clear of the MIM
    foreach {x head} [list $r2_x [expr {$r2_y + 0.605}] $r1_x [expr {$r1_y + 7.555}]] {
        rect m2 [expr {$x - 0.3}] $head [expr {$x + 0.3}] [expr {$c1_plate_bottom + 0.4}]
        stack 2 5 [expr {$x - 0.5}] [expr {$c1_plate_bottom - 0.6}] \
            [expr {$x + 0.5}] [expr {$c1_plate_bottom + 0.4}]
    }

    # bias: R1 bottom head down to M4 and on to the bottom edge
    set head [expr {$r1_y - 7.555}]
    rect m2 [expr {$r1_x - 0.3}] [expr {$head - 1.4}] [expr {$r1_x + 0.3}] $head
    stack 2 4 [expr {$r1_x - 0.5}] [expr {$head - 1.4}] [expr {$r1_x + 0.5}] [expr {$head - 0.4}]
    rect m4 [expr {$bias_x - 0.5}] 0 [expr {$bias_x + 0.5}] [expr {$head - 0.4}]

    # C2 bottom plate (vss): Metal5 tab over the vdd strap, down to the vss strap
    set x1 [expr {$c2_vss_left + $c2_feed}]
    rect m5 $c2_vss_left 0.3 $x1 [expr {$c2_plate_bottom + 0.1}]
    stack 3 5 $c2_vss_left 0.3 $x1 [expr {$vss_top - 0.3}]

    # C2 top plate (drain): TopMetal2 bridge over to a stack on the drain run
    set x1 [expr {$c2_drain_left + $c2_feed}]
    set y0 [expr {$c2_top_plate + 0.5}]
    set y1 [expr {$c2_top_plate + 3.7}]
    stack 6 7 $c2_drain_left $y0 $x1 $y1
    rect m7 $c2_drain_left $y0 [expr {$fet_x + 1.0}] $y1
    stack 3 7 [expr {$fet_x - 2.0}] $y0 [expr {$fet_x + 1.0}] $y1

    # res: TopMetal2 from the C1 top plate to the top edge
    stack 6 7 $res_left $res_bottom $res_right $c1_top_plate
    rect m7 $res_left $res_bottom $res_right $height

    # ports, in the schematic's order
    set pin_bottom [expr {$height - 1.0}]
    label_ports [list res m7 $res_left $pin_bottom $res_right $height \
                     tap m7 $tap_left $pin_bottom $tap_right $height \
                     bias m4 [expr {$bias_x - 0.5}] 0 [expr {$bias_x + 0.5}] 1.0 \
                     vdd m3 0 $vdd_bottom $strap_end $vdd_top \
                     vss m3 0 0 $strap_end $vss_top]

    finish antq_qcell
}
