proc box4 {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
}
proc rect {layer x1 y1 x2 y2} {
    box4 $x1 $y1 $x2 $y2
    paint $layer
}

# A kit device: generated once per parameter set, placed with its origin at x y.
set made [dict create]
proc place {inst gen orient x y args} {
    global made
    set key [list $gen {*}$args]
    if {![dict exists $made $key]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$gen tmp_$inst {*}$args
        dict set made $key [instance list celldef tmp_$inst]
        select cell tmp_$inst
        delete
    }
    getcell [dict get $made $key] $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $inst
    select clear
}

# Centre of a device's port label, e.g. [at XMSENSE_8 D].
proc at {inst label} {
    findlabel $inst/$label
    return [lrange [box values] 0 1]
}

# Single vias with the kit's enclosures, centred at x y (the kit's
# procedures measure the box in internal units).
proc via1 {x y} {
    box4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via1_draw
    units microns
}
proc via2 {x y} {
    box4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via2_draw
    units microns
}
# A via stack of the kit's via generator, from metal $bot to metal $top.
set stacks 0
proc stack {bot top x y} {
    global stacks
    place V[incr stacks] via 0 $x $y metalbot metal$bot metaltop metal$top
}

# port: metal, label and index in the order of the cell's global 'order'
proc pin {name layer x1 y1 x2 y2} {
    global order
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make [expr {[lsearch $order $name] + 1}]
    select clear
}
proc via3 {x y} {
    box4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via3_draw
    units microns
}
