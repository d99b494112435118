# antq core without its inductors: leaves, antq_resonators, antq_core; GDS of each into the current folder
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/antq_core.tcl

set here [file dirname [file normalize [info script]]]
foreach leaf {draw antq_qcell antq_capbank antq_bias antq_pdet} {
    source [file join $here $leaf.tcl]
}

# a cap_cmim centred on (x, y); the generator stops at 30 um a side, the kit at 5625 um2 (MIM.g)
proc mim {name w l x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    place $cell $name $x $y
}

# Floorplan shared by both levels, in um from the lower-left corner of the core. The row holds
# qcell1 (mirrored) and bank1 on the left and their mirror images on the right; the DAC and the
# decoupling sit below, the coupling capacitors above.
namespace eval floorplan {
    variable qcell_width 72.0
    variable row_height 109.0
    variable bank_width 59.68
    variable dac_width 124.0
    variable dac_height 24.2
    variable channel 7.0
    variable strip 32.0
    variable band 29.0

    variable width [expr {2 * ($qcell_width + $bank_width)}]
    variable centre [expr {$width / 2.0}]
    variable row_bottom [expr {$dac_height + $channel}]
    variable row_top [expr {$row_bottom + $row_height}]
    variable strip_top [expr {$row_top + $strip}]
    variable height [expr {$strip_top + $band}]
    variable dac_left [expr {$centre - $dac_width / 2.0}]

    # the detector pair in the band above the strip, centred; its pins in its own um
    variable pdet_width 60.0
    variable pdet_height 22.0
    variable pdet_left [expr {$centre - $pdet_width / 2.0}]
    variable pdet_bottom [expr {$strip_top + 3.0}]
    variable pdet_port_y 5.3
    variable pdet_vss {24.0 28.0}
    variable pdet_vdd {54.3 55.3}
    variable pdet_readings {den 3.25 vdet_in 19.19 vdet_out 40.51 vdet_ref 21.31}

    # columns of the qcell ports on the left half, mirrored on the right
    variable tap_column {1.5 7.5}
    variable res_column {22.0 32.0}
    variable bias_column {27.5 28.5}

    # res bars on TopMetal2 along the bottom of the strip, spurs at the centre for C12
    variable bar_height 5.0
    variable spur {8.0 11.0}
}

# x mirrored about the centre line
proc mirror {x} {
    return [expr {2 * $floorplan::centre - $x}]
}

proc draw_antq_resonators {} {
    namespace upvar floorplan width width centre centre row_bottom row_bottom row_top row_top \
        height height qcell_width qcell_width bank_width bank_width dac_left dac_left \
        tap_column tap_column res_column res_column bias_column bias_column \
        bar_height bar_height spur spur
    start antq_resonators

    # row: each half's tap on the outside, res towards the centre
    place antq_qcell XQ1 $qcell_width $row_bottom h
    place antq_capbank XBANK1 [expr {$qcell_width + $bank_width}] $row_bottom h
    place antq_capbank XBANK2 [expr {$width - $qcell_width - $bank_width}] $row_bottom
    place antq_qcell XQ2 [expr {$width - $qcell_width}] $row_bottom
    place antq_bias XDAC $dac_left 0

    # the bank's ring via sits 0.15 um from the qcell's Metal2 strap, so the notch is filled
    foreach flip {0 1} {
        shape $flip m2 [expr {$qcell_width - 0.5}] [expr {$row_bottom + 0.3}] [expr {$qcell_width + 1.0}] [expr {$row_bottom + 2.7}]
    }

    # res bar from the qcell's column over the bank to the C12 spur, tap column to the top edge
    lassign $res_column res0 res1
    lassign $spur spur0 spur1
    set bar_top [expr {$row_top + $bar_height}]
    set bottom [expr {$row_top - 0.5}]
    foreach flip {0 1} {
        shape $flip m7 $res0 $bottom $res1 $height
        shape $flip m7 $res0 $bottom [expr {$centre - $spur0}] $bar_top
        shape $flip m7 [expr {$centre - $spur1}] $bottom [expr {$centre - $spur0}] [expr {$row_top + 28.0}]
        shape $flip m7 [lindex $tap_column 0] $bottom [lindex $tap_column 1] $height
    }

    draw_supplies
    draw_bias_route
    draw_code_route
    label_pins [resonator_pins]
    finish antq_resonators
}

# a layer or a stack (stackN-M) on the left half, or its mirror image
proc shape {flip kind x0 y0 x1 y1} {
    if {$flip} {
        lassign [list [mirror $x1] [mirror $x0]] x0 x1
    }
    if {[regexp {^stack(\d)-(\d)$} $kind -> from to]} {
        stack $from $to $x0 $y0 $x1 $y1
    } else {
        rect $kind $x0 $y0 $x1 $y1
    }
}

# Decoupling beside the DAC on both sides. Each side: one MIM from vdd to vss, a vdd column at the
# core's edge up to the row's vdd strap, and a vss riser from the bottom strap to the row's vss strap.
proc draw_supplies {} {
    namespace upvar floorplan width width row_bottom row_bottom dac_left dac_left
    set decap(w) 55.0
    set decap(l) 23.6
    set decap(x) [expr {6.6 + $decap(w) / 2.0}]
    set decap(y) [expr {4.2 + $decap(l) / 2.0}]

    # bottom vss strap, under the DAC too, where it meets the DAC's own
    rect m1 0 0 $width 2.0
    rect m3 0 0 $width 2.0

    foreach flip {0 1} name {XDEC1 XDEC2} {
        set x [expr {$flip ? [mirror $decap(x)] : $decap(x)}]
        mim $name $decap(w) $decap(l) $x $decap(y)

        # bottom plate down to the strap
        shape $flip stack1-5 12.0 0.0 56.0 2.0
        shape $flip m5 12.0 0.0 56.0 3.7

        # top plate to the vdd column on TopMetal2
        shape $flip stack6-7 7.5 10.0 12.0 18.0
        shape $flip m7 1.0 10.0 12.0 18.0
        shape $flip stack2-7 1.0 10.0 5.0 18.0

        # vdd column on Metal4 up to the row's vdd strap
        shape $flip m4 1.0 10.0 5.0 [expr {$row_bottom + 6.4}]
        shape $flip stack3-4 1.0 [expr {$row_bottom + 3.6}] 5.0 [expr {$row_bottom + 6.4}]

        # vss riser on Metal3 from the bottom strap to the row's vss strap
        shape $flip stack1-3 64.0 0.0 67.0 2.0
        shape $flip m3 64.0 0.0 67.0 [expr {$row_bottom + 2.9}]
    }

    # DAC vdd from the end of its rail to the left vdd column on Metal2
    rect m2 1.0 20.8 [expr {$dac_left + 2.2}] 22.4
    stack 2 4 1.0 20.8 5.0 22.4
}

# Bias from the middle of the DAC's top strap to both qcells on Metal5, equal either way
proc draw_bias_route {} {
    namespace upvar floorplan width width centre centre row_bottom row_bottom bias_column bias_column
    lassign $bias_column x0 x1
    rect m5 $x0 29.0 [mirror $x0] 30.0
    stack 3 5 [expr {$centre - 0.6}] 23.3 [expr {$centre + 0.6}] 30.0
    foreach {a b} [list $x0 $x1 [mirror $x1] [mirror $x0]] {
        stack 4 5 [expr {$a - 0.3}] 29.0 [expr {$b + 0.3}] 30.0
        rect m4 $a 29.0 $b [expr {$row_bottom + 1.0}]
    }
}

# Frequency code on Metal2 tracks from the left edge under both banks, each bank pin dropping
# to its track on Metal3
proc draw_code_route {} {
    namespace upvar floorplan centre centre row_bottom row_bottom
    set bank_pins {4.895 19.295 33.695 48.095}
    set track_end [expr {$centre + [lindex $bank_pins end] + 0.4}]
    foreach bit {0 1 2 3} pin $bank_pins {
        set y [expr {25.0 + 0.8 * $bit}]
        rect m2 0 $y $track_end [expr {$y + 0.4}]
        foreach x [list [expr {$centre - $pin}] [expr {$centre + $pin}]] {
            rect m2 [expr {$x - 0.2}] 29.1 [expr {$x + 0.2}] [expr {$row_bottom + 0.4}]
            stack 2 3 [expr {$x - 0.2}] 29.1 [expr {$x + 0.2}] 29.5
            rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] 29.5
            stack 2 3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}]
        }
    }
}

# pins of antq_resonators in its schematic's order: name layer x0 y0 x1 y1
proc resonator_pins {} {
    namespace upvar floorplan height height row_bottom row_bottom \
        tap_column tap_column res_column res_column dac_left dac_left
    lassign $res_column r0 r1
    lassign $tap_column t0 t1
    set top [expr {$height - 1.0}]
    set pins [list res1 m7 $r0 $top $r1 $height  tap1 m7 $t0 $top $t1 $height \
                  res2 m7 [mirror $r1] $top [mirror $r0] $height  tap2 m7 [mirror $t1] $top [mirror $t0] $height]

    # the DAC's own pins at the bottom edge, the code tracks at the left edge
    lappend pins iref m2 [expr {$dac_left + 22.21}] 0 [expr {$dac_left + 22.41}] 0.4
    foreach bit {0 1 2 3} {
        set y [expr {25.0 + 0.8 * $bit}]
        lappend pins fc$bit m2 0 $y 0.4 [expr {$y + 0.4}]
    }
    foreach bit {0 1 2 3 4} x {7.0 10.0 13.0 16.0 19.0} {
        lappend pins bc$bit m2 [expr {$dac_left + $x + 0.155}] 0 [expr {$dac_left + $x + 0.355}] 0.4
    }
    lappend pins vdd m3 0 [expr {$row_bottom + 3.5}] 1.0 [expr {$row_bottom + 6.5}]
    lappend pins vss m3 0 0 1.0 2.0
    return $pins
}

# pins get metal of the top cell under their labels
proc label_pins {pins} {
    foreach {name layer x0 y0 x1 y1} $pins {
        rect $layer $x0 $y0 $x1 $y1
    }
    label_ports $pins
}

# The J-inverter over the resonators. C01 and C23 hang their top plates from the res bars and
# keep their bottom plates on the port side; C12 is two halves of opposite orientation between
# the spurs, each with its bottom plate stacked up to the other resonator's spur.
proc draw_antq_core {} {
    namespace upvar floorplan centre centre row_top row_top height height spur spur
    lassign $spur spur0 spur1
    start antq_core
    place antq_resonators XRES 0 0

    set port_side 23.8
    set half 11.88
    set port_x 47.9
    set port_y [expr {$row_top + 1.0 + $port_side / 2.0}]
    set lower_y [expr {$row_top + 1.0 + $half / 2.0}]
    set upper_y [expr {$row_top + 15.56 + $half / 2.0}]

    # C01 and C23, fed from the bar's overlap, the port stacked up to the top edge
    mim C01 $port_side $port_side $port_x $port_y
    mim C23 $port_side $port_side [mirror $port_x] $port_y
    set pins {}
    foreach flip {0 1} name {rfin rfout} {
        set left [expr {$port_x - $port_side / 2.0}]
        set right [expr {$port_x + $port_side / 2.0}]
        shape $flip stack6-7 [expr {$left + 0.5}] [expr {$row_top + 1.5}] [expr {$right - 0.5}] [expr {$row_top + 4.5}]
        shape $flip m5 [expr {$port_x - 5.0}] [expr {$port_y + $port_side / 2.0 - 2.0}] [expr {$port_x + 5.0}] $height
        shape $flip stack5-7 [expr {$port_x - 5.0}] [expr {$row_top + 28.0}] [expr {$port_x + 5.0}] $height
        set x0 [expr {$flip ? [mirror [expr {$port_x + 5.0}]] : $port_x - 5.0}]
        lappend pins $name m7 $x0 [expr {$height - 1.0}] [expr {$x0 + 10.0}] $height
    }

    # C12A: top plate on res1's spur, bottom plate to res2's; C12B the mirror image, higher up
    mim C12A $half $half $centre $lower_y
    mim C12B $half $half $centre $upper_y
    foreach flip {0 1} y [list $lower_y $upper_y] {
        set y0 [expr {$y - $half / 2.0 + 1.0}]
        set y1 [expr {$y + $half / 2.0 - 1.0}]
        set plate_edge [expr {$centre - $half / 2.0 + 0.6}]
        shape $flip m7 [expr {$centre - $spur1}] $y0 [expr {$centre - 1.0}] $y1
        shape $flip stack6-7 $plate_edge $y0 [expr {$centre - 1.0}] $y1
        shape $flip m5 [expr {$centre + $half / 2.0}] $y0 [expr {$centre + $spur1}] $y1
        shape $flip stack5-7 [expr {$centre + $spur0}] $y0 [expr {$centre + $spur1}] $y1
    }

    draw_detector
    set resonator [resonator_pins]
    label_pins [concat $pins [lrange $resonator 0 end-12] [detector_pins] [lrange $resonator end-11 end]]
    finish antq_core
}

# The detector pair sits in the band above the strip, between the ports. Each port feeds it on a
# narrow Metal5 run, vss comes up from the top of both qcells' rings, and vdd up Metal4 risers at
# the core's two edges; both rails span the core so that the ports see the same crossings.
proc draw_detector {} {
    namespace upvar floorplan width width row_top row_top strip_top strip_top height height \
        pdet_left left pdet_bottom bottom pdet_port_y port_y pdet_vss vss pdet_vdd vdd
    place antq_pdet XPDET $left $bottom

    # ports from the stacks of rfin and rfout to the detector's side pins
    set y [expr {$bottom + $port_y}]
    foreach flip {0 1} {
        shape $flip m5 52.0 [expr {$y - 0.3}] [expr {$left + 0.5}] [expr {$y + 0.3}]
    }

    # vss: Metal2 from each ring's top edge to a Metal3 rail under the detector
    set rail_bottom [expr {$strip_top + 0.5}]
    set rail_top [expr {$strip_top + 2.0}]
    foreach x [list 9.75 [mirror 9.75]] {
        rect m2 [expr {$x - 0.55}] [expr {$row_top - 1.2}] [expr {$x + 0.55}] $rail_top
        via via1 $x [expr {$row_top - 0.6}]
        via via2 $x [expr {$rail_bottom + 0.75}] 0.1 0.1
    }
    rect m3 9.2 $rail_bottom [mirror 9.2] $rail_top
    lassign $vss x0 x1
    rect m3 [expr {$left + $x0}] $rail_bottom [expr {$left + $x1}] [expr {$bottom + 1.0}]

    # vdd: Metal4 risers from the decoupling's vdd columns to a Metal3 rail over the detector
    set rail_bottom [expr {$height - 3.0}]
    set rail_top [expr {$height - 1.5}]
    foreach flip {0 1} {
        shape $flip m4 0.2 10.0 1.0 $rail_top
        shape $flip stack3-4 0.2 $rail_bottom 1.0 $rail_top
    }
    rect m3 0.2 $rail_bottom [mirror 0.2] $rail_top
    lassign $vdd x0 x1
    rect m3 [expr {$left + $x0}] [expr {$bottom + $floorplan::pdet_height - 1.0}] [expr {$left + $x1}] $rail_top
}

# the detector's pins at the top edge, over Metal2 stubs from its own: name layer x0 y0 x1 y1 ...
proc detector_pins {} {
    namespace upvar floorplan height height pdet_left left pdet_bottom bottom \
        pdet_height pdet_height pdet_readings readings
    set pins {}
    foreach {name x} $readings {
        set x0 [expr {$left + $x}]
        set x1 [expr {$x0 + 0.3}]
        rect m2 $x0 [expr {$bottom + $pdet_height - 1.0}] $x1 $height
        lappend pins $name m2 $x0 [expr {$height - 1.0}] $x1 $height
    }
    return $pins
}

draw_antq_qcell
draw_antq_capbank
draw_antq_bias
draw_antq_pdet
draw_antq_resonators
draw_antq_core

foreach cell {antq_qcell antq_capbank antq_bias antq_pdet antq_resonators antq_core} {
    load $cell
    gds write $cell.gds
}
puts "antq_core drawn"
quit -noprompt
