# Drawing procedures shared by every cell of the core, in um

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Metals fill the box and each via sits inside by its inset; TopVia1 needs 0.42 um of
# TopMetal1 around the cut where Magic keeps only 0.1 um.
proc stack {from to x0 y0 x1 y1} {
    set inset {1 0.06 2 0.06 3 0.06 4 0.06 5 0.35 6 0.05}
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x0 $y0 $x1 $y1
    }
    for {set level $from} {$level < $to} {incr level} {
        set margin [dict get $inset $level]
        rect via$level [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {$y1 - $margin}]
    }
}

# one via1 or via2 cut centred on (x, y), with 0.05 um of metal around it on both sides
proc via {cut x y {half_x 0.1} {half_y 0.1}} {
    foreach metal [dict get {via1 {m1 m2} via2 {m2 m3}} $cut] {
        rect $metal [expr {$x - $half_x - 0.05}] [expr {$y - $half_y - 0.05}] \
            [expr {$x + $half_x + 0.05}] [expr {$y + $half_y + 0.05}]
    }
    rect $cut [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# ports numbered in the order given, which is the schematic's: name layer x0 y0 x1 y1 ...
proc label_ports {ports} {
    set index 0
    foreach {name layer x0 y0 x1 y1} $ports {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        select area label
        port make [incr index]
        select clear
    }
}

proc start {cell} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
    drc off
}

# write the cell and its generator cells as .mag into the current folder
proc finish {cell} {
    select clear
    box values 0 0 0 0
    writeall force $cell {*}[cellname list children $cell]
}
