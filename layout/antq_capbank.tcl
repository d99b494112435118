# antq_capbank: switched capacitor bank, origin at the lower-left corner of the substrate ring

proc draw_antq_capbank {} {
    units microns
    snap internal

    # outline
    set width 59.68
    set height 109.0
    set ring 1.0

    # supply straps along the bottom edge
    set vss_top 3.0
    set vdd_bottom 3.5
    set vdd_top 6.5
    set strap_end 2.0

    # Each tile holds two units mirrored about its middle (RP_A, switch A, switch B, RP_B).
    # The 100 um RPs fill the height, so the MIMs sit over the switches and RP top heads,
    # A in the upper row and B in the lower one, which keeps every drain short.
    set tiles 8
    set tile_left 1.04
    set tile_pitch 7.2
    set middle [expr {$tile_pitch / 2}]
    set rp_a [expr {$middle - 2.55}]
    set switch_a [expr {$middle - 0.85}]
    set switch_b [expr {$middle + 0.85}]
    set rp_b [expr {$middle + 2.55}]

    # bit of each slot, tile by tile (the empty slot mirrors the LSB unit)
    set bits {a {3 2 3 1 3 2 3 0} b {- 3 2 3 1 3 2 3}}

    # device rows (generator cells are centred on their origin)
    set rp_y 51.9
    set rg_y 78.5
    set switch_y 103.5
    set mim_y {a 105.6 b 98.36}
    set cf_side 17.2
    set cf_x [expr {$width / 2}]
    set cf_y 83.5

    # The drain line runs on Metal2 at the RP top heads, in the gap between the MIM rows,
    # so every unit reaches its bottom plate the same way, A upwards and B downwards.
    set drain_bottom [expr {$rp_y + 50.055}]
    set drain_top [expr {$rp_y + 50.425}]
    set plate 3.1

    # Bottom plates sit in a vss mesh on Metal5 so that a unit's drain sees the same
    # load whichever of its neighbours are on. Without it, neighbouring drains coupled
    # by about 0.35 fF each, and the extracted steps at tt spread from 27.0 to 28.5 fF
    # instead of 26.3 to 26.6 fF.
    set shield_top 108.7
    set row_shield {101.88 102.08}

    # vss over the switches: Metal2 bars clear of the drain stacks, a riser to the sheet
    set vss_bars {99.6 100.85 103.2 107.3}
    set bar_vias {99.75 100.75 103.3 107.2}
    set riser_bottom 92.7

    # bit lines: mid<b> on Metal1 under the straps, on<b> on Metal3 below the RG heads
    set mid_y {2.25 3.05 3.85 4.65}
    set on_y {53.5 54.4 55.3 56.2}
    set bus_left 1.25
    set bus_right [expr {$width - 1.25}]

    # bit drivers, one inverter in each tile below the RGs
    set nmos_y 7.0
    set pmos_y 8.5

    # Divider of each bit above its two drivers: RL in the OFF tile, RU in the ON tile,
    # each two bars in series in the free switch columns. off<b> reaches them on a
    # Metal3 link, and mid<b> on the Metal1 line that feeds the RP bottom heads.
    set link_y 11.3
    set divider_bottom 12.3
    set ru_length 26
    set rl_length 39
    set drop 1.6

    # vss sheet on Metal5 and TopMetal1, res plane on TopMetal2. The sheet is cut into
    # three strips because the kit asks for slits in any metal wider than 30 um (Slt.c).
    set sheet_top 93.2
    set topmetal1_top 73.0
    set strips {0.9 19.0 20.7 38.9 40.6 58.78}
    set res_bottom 95.0
    set cf_res_bottom 74.5
    set res_port 8.0




    # Internal nets carry labels so that the extracted netlist keeps the schematic's
    # names, which the bench probes (xdut.d3_7, xdut.g0_0).
    set tag {{net layer x y} {
        box values $x $y $x $y
        label $net c $layer
    }}


    load antq_capbank
    box values -10 -10 [expr {$width + 10}] [expr {$height + 10}]
    select area
    delete
    erase labels
    select clear
    drc off

    # device cells (the generator's w is per finger)
    set plain {viasrc 0 viadrn 0 viagate 0}
    set cf_cell [magic::gencell_makecell sg13g2::cap_cmim w $cf_side l $cf_side]
    set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w 5.0 l 5.0]
    set switch_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w 8 l 0.13 nf 2 \
                         topc 0 botc 1 conn_gates 1 {*}$plain]
    set rg_cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l 40 bar 0 guard 0]
    set rp_cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l 100 bar 0 guard 0]
    set ru_cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $ru_length bar 0 guard 0]
    set rl_cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $rl_length bar 0 guard 0]
    set nmos_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 \
                       topc 1 botc 0 {*}$plain]
    set pmos_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 \
                       topc 1 botc 0 {*}$plain]
    load antq_capbank

    # substrate ring
    foreach {x0 y0 x1 y1} [list 0 0 $ring $height  [expr {$width - $ring}] 0 $width $height \
                               0 [expr {$height - $ring}] $width $height  0 0 $width $ring] {
        rect m1 $x0 $y0 $x1 $y1
        rect psd [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
        rect psc [expr {$x0 + 0.35}] [expr {$y0 + 0.35}] [expr {$x1 - 0.35}] [expr {$y1 - 0.35}]
    }

    # vss and vdd straps, ring tied to vss at both sides
    rect m3 0 0 $width $vss_top
    rect m3 0 $vdd_bottom $width $vdd_top
    stack 1 3 0.15 0.3 0.85 2.7
    stack 1 3 [expr {$width - 0.85}] 0.3 [expr {$width - 0.15}] 2.7

    # vss sheet: Metal5 up to the MIM rows, TopMetal1 below CF, both down to the vss strap
    foreach {x0 x1} $strips {
        rect m5 $x0 0.3 $x1 $sheet_top
        rect m6 $x0 0.3 $x1 $topmetal1_top
        stack 3 6 $x0 0.3 $x1 2.7
        stack 5 6 $x0 [expr {$topmetal1_top - 1.4}] $x1 $topmetal1_top
    }

    # bit lines
    foreach y $mid_y bit {0 1 2 3} {
        rect m1 $bus_left [expr {$y - 0.15}] $bus_right [expr {$y + 0.15}]
        apply $tag mid$bit m1 $bus_right $y
    }
    foreach y $on_y bit {0 1 2 3} {
        rect m3 $bus_left [expr {$y - 0.2}] $bus_right [expr {$y + 0.2}]
        apply $tag on$bit m3 $bus_right $y
    }

    # CF: bottom plate in the vss sheet, top plate up to the res plane
    place $cf_cell CF $cf_x $cf_y
    set feed [expr {$cf_side / 2 - 0.475}]
    stack 6 7 [expr {$cf_x - $feed}] [expr {$cf_y - $feed}] [expr {$cf_x + $feed}] [expr {$cf_y + $feed}]

    # res plane over the MIM rows and CF
    rect m7 1.0 $res_bottom [expr {$width - 1.0}] $height
    rect m7 [expr {$cf_x - 9.5}] $cf_res_bottom [expr {$cf_x + 9.5}] $res_bottom

    # vss mesh: a shield between every two columns and one between the rows
    set mesh_left [expr {$tile_left - 0.1}]
    set mesh_right [expr {$tile_left + $tiles * $tile_pitch + 0.1}]
    for {set tile 0} {$tile <= $tiles} {incr tile} {
        set x [expr {$tile_left + $tile * $tile_pitch}]
        rect m5 [expr {$x - 0.1}] $sheet_top [expr {$x + 0.1}] $shield_top
    }
    rect m5 $mesh_left [lindex $row_shield 0] $mesh_right [lindex $row_shield 1]

    set count [dict create]
    for {set tile 0} {$tile < $tiles} {incr tile} {
        set left [expr {$tile_left + $tile * $tile_pitch}]
        set axis [expr {$left + $middle}]

        # switch sources: inner pair joined on Metal1, all four up to the ring
        set source_a [expr {$left + $switch_a}]
        set source_b [expr {$left + $switch_b}]
        foreach x [list [expr {$source_a - 0.51}] [expr {$source_a + 0.51}] \
                       [expr {$source_b - 0.51}] [expr {$source_b + 0.51}]] {
            rect m1 [expr {$x - 0.13}] [expr {$switch_y + 4.0}] [expr {$x + 0.13}] [expr {$height - $ring}]
        }
        rect m1 [expr {$source_a + 0.38}] [expr {$switch_y - 3.835}] \
            [expr {$source_b - 0.38}] [expr {$height - $ring}]

        # vss bars and riser. The bars also keep each drain strip off the other unit's
        # bottom plate, since both switches run under both MIM rows.
        foreach {y0 y1} $vss_bars {
            rect m2 [expr {$axis - 1.55}] $y0 [expr {$axis + 1.55}] $y1
        }
        set bar_top [lindex $vss_bars end]
        rect m2 [expr {$axis - 0.4}] $riser_bottom [expr {$axis + 0.4}] $bar_top
        rect via1 [expr {$axis - 0.35}] [lindex $bar_vias 0] [expr {$axis + 0.35}] [lindex $bar_vias end]
        stack 2 5 [expr {$axis - 0.4}] $riser_bottom [expr {$axis + 0.4}] [expr {$sheet_top - 0.05}]

        foreach row {a b} {
            set bit [lindex [dict get $bits $row] $tile]
            if {$bit eq "-"} {
                continue
            }
            dict incr count $bit
            set unit ${bit}_[expr {[dict get $count $bit] - 1}]
            set rp [expr {$left + [set rp_$row]}]
            set x [expr {$left + [set switch_$row]}]
            set y [dict get $mim_y $row]

            place $unit_cell C$unit $axis $y
            place $switch_cell M$unit $x $switch_y
            place $rg_cell RG$unit $x $rg_y
            place $rp_cell RP$unit $rp $rp_y

            # top plate to the res plane
            stack 6 7 [expr {$axis - 2.1}] [expr {$y - 2.1}] [expr {$axis + 2.1}] [expr {$y + 2.1}]

            # drain: RP head, inner strip and a stack to the bottom plate's edge
            if {$row eq "a"} {
                set stack_bottom [expr {$y - $plate}]
                rect m2 [expr {$rp - 0.18}] $drain_bottom [expr {$x + 0.2}] $drain_top
                rect m2 [expr {$x - 0.2}] $drain_bottom [expr {$x + 0.2}] $stack_bottom
            } else {
                set stack_bottom [expr {$y + $plate - 0.4}]
                rect m2 [expr {$x - 0.2}] $drain_bottom [expr {$rp + 0.18}] $drain_top
                rect m2 [expr {$x - 0.2}] $stack_bottom [expr {$x + 0.2}] $drain_top
            }
            apply $tag d$unit m2 [expr {($rp + $x) / 2}] [expr {($drain_bottom + $drain_top) / 2}]
            rect via1 [expr {$x - 0.105}] [expr {$drain_bottom + 0.085}] \
                [expr {$x + 0.105}] [expr {$drain_bottom + 0.285}]
            stack 2 5 [expr {$x - 0.2}] $stack_bottom [expr {$x + 0.2}] [expr {$stack_bottom + 0.4}]

            # outer source strip onto both vss bars
            set outer [expr {$row eq "a" ? $x - 0.51 : $x + 0.51}]
            foreach {y0 y1} $bar_vias {
                rect via1 [expr {$outer - 0.105}] $y0 [expr {$outer + 0.105}] $y1
            }

            # gate: RG top head onto the gate bar, its Metal2 pad grown to the minimum area
            rect m2 [expr {$x - 0.18}] [expr {$rg_y + 19.95}] [expr {$x + 0.18}] [expr {$rg_y + 20.425}]
            rect m1 [expr {$x - 0.13}] [expr {$rg_y + 20.3}] [expr {$x + 0.13}] [expr {$switch_y - 4.1}]
            apply $tag g$unit m1 $x [expr {$switch_y - 4.2}]

            # on<b> to the RG bottom head, mid<b> to the RP bottom head
            set on [lindex $on_y $bit]
            rect m2 [expr {$x - 0.15}] [expr {$on - 0.15}] [expr {$x + 0.15}] [expr {$rg_y - 20.055}]
            via via2 $x $on
            set mid [lindex $mid_y $bit]
            rect m2 [expr {$rp - 0.15}] [expr {$rp_y - 50.425}] [expr {$rp + 0.15}] [expr {$mid + 0.15}]
            via via1 $rp $mid
        }

        # bit driver: even tiles make off<b> from f<b>, odd tiles on<b> from off<b>
        set bit [expr {$tile / 2}]
        set x $axis
        set kind [expr {$tile % 2 ? "ON" : "OFF"}]
        place $nmos_cell MN$kind$bit $x $nmos_y
        place $pmos_cell MP$kind$bit $x $pmos_y v

        # well, vdd rail over its tap, rail down to the vdd strap
        set rail [expr {$pmos_y + 0.8}]
        set tap_y [expr {$pmos_y + 1.15}]
        rect nwell [expr {$x - 1.0}] [expr {$pmos_y - 0.72}] [expr {$x + 1.0}] [expr {$pmos_y + 1.7}]
        rect m1 [expr {$x - 1.05}] $rail [expr {$x + 0.8}] [expr {$pmos_y + 1.5}]
        rect nsd [expr {$x - 0.7}] [expr {$tap_y - 0.2}] [expr {$x + 0.7}] [expr {$tap_y + 0.2}]
        rect nsc [expr {$x - 0.55}] [expr {$tap_y - 0.08}] [expr {$x + 0.55}] [expr {$tap_y + 0.08}]
        rect m1 [expr {$x + 0.125}] [expr {$pmos_y + 0.525}] [expr {$x + 0.385}] $rail
        via via1 [expr {$x - 0.9}] $tap_y
        rect m2 [expr {$x - 1.0}] [expr {$vdd_top - 1.05}] [expr {$x - 0.8}] $tap_y
        via via2 [expr {$x - 0.9}] [expr {$vdd_top - 0.9}]

        # nmos source out to the side and down to the vss strap
        rect m1 [expr {$x + 0.125}] [expr {$nmos_y - 0.275}] [expr {$x + 1.05}] [expr {$nmos_y + 0.085}]
        via via1 [expr {$x + 0.9}] [expr {$nmos_y - 0.095}]
        rect m2 [expr {$x + 0.8}] 1.3 [expr {$x + 1.0}] [expr {$nmos_y - 0.095}]
        via via2 [expr {$x + 0.9}] 1.45

        # gates joined, input via on the right
        set y_in [expr {$nmos_y + 0.625}]
        rect m1 [expr {$x - 0.13}] [expr {$nmos_y + 0.295}] [expr {$x + 0.13}] [expr {$pmos_y - 0.545}]
        rect m1 [expr {$x - 0.13}] [expr {$nmos_y + 0.3}] [expr {$x + 0.4}] [expr {$pmos_y - 0.55}]
        via via1 [expr {$x + 0.255}] $y_in

        # drains joined on Metal2
        set x_out [expr {$x - 0.255}]
        via via1 $x_out [expr {$nmos_y - 0.095}] 0.1 0.125
        via via1 $x_out [expr {$pmos_y + 0.1}] 0.1 0.15
        rect m2 [expr {$x_out - 0.1}] [expr {$nmos_y - 0.27}] [expr {$x_out + 0.1}] [expr {$pmos_y + 0.45}]

        if {$kind eq "OFF"} {
            # f<b> up from the bottom edge, off<b> up to its link
            rect m2 [expr {$x + 0.155}] 0 [expr {$x + 0.355}] $y_in
            rect m2 [expr {$x_out - 0.1}] [expr {$pmos_y + 0.45}] [expr {$x_out + 0.1}] $link_y
            via via2 $x_out $link_y
            set input($bit) [expr {$x + 0.255}]
        } else {
            # off<b> down from its link, on<b> up to its line
            set on [lindex $on_y $bit]
            rect m2 [expr {$x + 0.155}] $y_in [expr {$x + 0.355}] $link_y
            via via2 [expr {$x + 0.255}] $link_y
            rect m3 [expr {$x_out - $tile_pitch - 0.15}] [expr {$link_y - 0.15}] \
                [expr {$x + 0.405}] [expr {$link_y + 0.15}]
            apply $tag off$bit m3 [expr {$x - $middle}] $link_y
            rect m2 [expr {$x_out - 0.1}] [expr {$pmos_y + 0.45}] [expr {$x_out + 0.1}] $on
            via via2 $x_out $on
        }

        # divider bars, joined at their top heads on Metal1, each head's Metal2 pad grown to
        # the minimum area
        set length [expr {$kind eq "OFF" ? $rl_length : $ru_length}]
        set cell [expr {$kind eq "OFF" ? $rl_cell : $ru_cell}]
        set name [expr {$kind eq "OFF" ? "RL" : "RU"}]
        set centre [expr {$divider_bottom + $length / 2.0 + 0.43}]
        set head [expr {$length / 2.0}]
        set bar_a [expr {$x + $switch_a - $middle}]
        set bar_b [expr {$x + $switch_b - $middle}]
        place $cell ${name}${bit}_0 $bar_a $centre
        place $cell ${name}${bit}_1 $bar_b $centre
        rect m1 [expr {$bar_a - 0.23}] [expr {$centre + $head + 0.095}] \
            [expr {$bar_b + 0.23}] [expr {$centre + $head + 0.385}]
        foreach bar [list $bar_a $bar_b] {
            rect m2 [expr {$bar - 0.18}] [expr {$centre + $head - 0.05}] [expr {$bar + 0.18}] [expr {$centre + $head + 0.425}]
        }

        # bottom heads: RU from off<b> on the link; RL and RU onto mid<b>, RL to vss
        set pad_bottom [expr {$centre - $head - 0.425}]
        set pad_top [expr {$centre - $head - 0.055}]
        set mid [lindex $mid_y $bit]
        if {$kind eq "OFF"} {
            set ends [list $bar_a -$drop $mid via1 $bar_b $drop 1.5 via2]
        } else {
            rect m2 [expr {$bar_a - 0.18}] [expr {$link_y - 0.15}] [expr {$bar_a + 0.18}] $pad_top
            via via2 $bar_a $link_y
            set ends [list $bar_b $drop $mid via1]
        }
        foreach {column offset target cut} $ends {
            set down [expr {$x + $offset}]
            rect m2 [expr {min($column, $down) - 0.18}] $pad_bottom [expr {max($column, $down) + 0.18}] $pad_top
            rect m2 [expr {$down - 0.1}] [expr {$target - 0.15}] [expr {$down + 0.1}] $pad_top
            via $cut $down $target
        }
    }

    # ports, in the schematic's order
    set ports [list res m7 [expr {$cf_x - $res_port / 2}] [expr {$height - 1.0}] \
                   [expr {$cf_x + $res_port / 2}] $height]
    foreach bit {0 1 2 3} {
        set x $input($bit)
        lappend ports f$bit m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
    }
    lappend ports vdd m3 0 $vdd_bottom $strap_end $vdd_top
    lappend ports vss m3 0 0 $strap_end $vss_top
    label_ports $ports

    finish antq_capbank
}
