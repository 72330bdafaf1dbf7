set cell eggdoc_bias
cellname create $cell
load $cell
units microns
drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]
set order {avdd vss pd ibp_op ibn_op ibp_cm ibp_inj ibp_can}

# sizes per finger (w l); resistor as one segment of its fold (w l)

array set size {
    xinvn {0.5 0.5}  xsclr {0.5 0.5}  xcln {1 0.5}   xsense {2 1}   xkick {1 0.5}
    xfoot {5 0.13}   xinvp {1 0.5}    xclp {1 0.5}   xsup {0.5 20}
    mn {1 2}         mp {2 2}         xrs {1 7.75}
}

# floorplan, bottom to top
#   mos TYPE SIZE CONTACTS GATE    contacts left to right, one joined gate
#   tap TYPE NET                   n: well tap, p: substrate tap
#   res SIZE SEGMENTS ENDS         folded rppd, both ends on the bottom heads

# nmos mirror: two rows, the upper the mirror image of the lower, so that
# every output shares the diode's centroid. Units are pairs on a shared
# drain between foot sources; xcore2 (vs sources) sits in its own
# diffusions. The single xcan unit in the lower row faces the fifth xcore1
# unit in the upper one. Dummies are whole devices, shorted to the rail.
set seg1 {foot ibp_op foot ibp_cm foot ibp_inj foot ibp_op foot ibp_cm foot vn foot ibp_inj}
set seg5 {foot ibp_op foot ibp_cm foot ibp_inj foot ibp_op foot ibp_cm foot ibp_op foot ibp_cm foot}
set k1 {vs vp vs vp vs vp}
set k2 {vp vs vp vs vp vs}
set lower [list {tap p vss} {mos n mn {vss vss} vss} [list mos n mn $seg1 vn] {tap p vss} [list mos n mn $k1 vn] \
    {mos n mn {foot ibp_can} vn} [list mos n mn $k2 vn] {tap p vss} [list mos n mn $seg5 vn] {mos n mn {vss vss} vss} {tap p vss}]
set upper {}
foreach item [lreverse $lower] {
    if {[lindex $item 0] eq "mos"} {
        set nets [lreverse [lindex $item 3]]
        if {$nets eq {ibp_can foot}} { set nets {vn foot} }
        lset item 3 $nets
    }
    lappend upper $item
}

set rows {}
lappend rows {n {
    {tap p vss}
    {mos n xinvn {pdb vss} pd}
    {mos n xsclr {vss x} pd}
    {mos n xcln {vss vn} pd}
    {tap p vss}
    {mos n xsense {x vss} vn}
    {mos n xkick {vp vn} x}
    {tap p vss}
    {mos n xfoot {vss foot vss foot vss} pdb}
    {tap p vss}
    {res xrs 8 {vs foot}}
}}
lappend rows [list n $lower]
lappend rows [list n $upper]
# pmos mirror: dum | I I 3 | 4 I I | I | I I 4 | 3 I I | dum (I xibn, 3 xcore3, 4 xcore4)
lappend rows {p {
    {tap n avdd}
    {mos p mp {avdd avdd} avdd}
    {mos p mp {avdd ibn_op avdd vn} vp}
    {mos p mp {vp avdd ibn_op avdd} vp}
    {tap n avdd}
    {mos p mp {avdd ibn_op} vp}
    {tap n avdd}
    {mos p mp {avdd ibn_op avdd vp} vp}
    {mos p mp {vn avdd ibn_op avdd} vp}
    {mos p mp {avdd avdd} avdd}
    {tap n avdd}
}}
lappend rows {p {
    {tap n avdd}
    {mos p xinvp {pdb avdd} pd}
    {mos p xclp {avdd vp} pdb}
    {tap n avdd}
    {mos p xsup {avdd x} pd}
    {tap n avdd}
}}

# risers: the outputs and pd at the x of the core's pins above, the
# others in the gutters between the rows and the pins
set W 83.7
array set riser {
    pd,-1 -77.0  ibn_op,-1 -66.0  ibp_can,-1 -58.95
    ibp_inj,1 58.95  ibp_op,1 66.0  ibp_cm,1 78.0
}
foreach s {-1 1} nets {{vn x pdb vss avdd} {vp foot vs vss avdd}} {
    set i 0
    foreach net $nets {
        set riser($net,$s) [expr {$s * (58.4 - $i * 0.55)}]
        incr i
    }
}
set top {pd ibn_op ibp_can ibp_inj ibp_op ibp_cm}

set pitch 0.5       ;# metal3 track pitch
set space 0.9       ;# between devices in a row

# item geometry

proc item_width {item} {
    global size
    switch [lindex $item 0] {
        mos {
            lassign $size([lindex $item 2]) w l
            return [expr {([llength [lindex $item 3]] - 1) * ($l + 0.38) + 0.3}]
        }
        tap { return 0.4 }
        res {
            lassign $size([lindex $item 1]) w l
            return [expr {([lindex $item 2] - 1) * ($w + 0.48) + $w + 1.42}]
        }
    }
}

proc item_height {item} {
    global size
    switch [lindex $item 0] {
        mos { return [expr {[lindex $size([lindex $item 2]) 0] + 0.3}] }
        tap { return 0.8 }
        res { return [expr {[lindex $size([lindex $item 1]) 1] + 2.28}] }
    }
}

# terminals of an item centred at x with its bottom at y: {side x y net},
# side sd (wired down) or g (wired up)
proc item_terms {item x y} {
    global size
    set terms {}
    switch [lindex $item 0] {
        mos {
            lassign $item - - key nets gate
            lassign $size($key) w l
            set p [expr {$l + 0.38}]
            set nf [expr {[llength $nets] - 1}]
            for {set k 0} {$k <= $nf} {incr k} {
                lappend terms [list sd [expr {$x + ($k - $nf / 2.0) * $p}] [expr {$y + 0.2}] [lindex $nets $k]]
            }
            set f [expr {$nf / 2}]
            lappend terms [list g [expr {$x + ($f + 0.5 - $nf / 2.0) * $p}] [expr {$y + $w + 0.5}] $gate]
        }
        tap {
            lappend terms [list sd $x [expr {$y + 0.4}] [lindex $item 2]]
        }
        res {
            lassign $item - key nx ends
            lassign $size($key) w l
            set p [expr {$w + 0.48}]
            set yh [expr {$y + 0.86}]
            lappend terms [list sd [expr {$x - ($nx - 1) * $p / 2.0}] $yh [lindex $ends 0]]
            lappend terms [list sd [expr {$x + ($nx - 1) * $p / 2.0}] $yh [lindex $ends 1]]
        }
    }
    return $terms
}

proc draw_item {name item x y} {
    global size
    switch [lindex $item 0] {
        mos {
            lassign $item - type key nets
            lassign $size($key) w l
            set nf [expr {[llength $nets] - 1}]
            place $name sg13_lv_${type}mos 0 $x [expr {$y + 0.095 + $w / 2.0}] \
                w $w l $l nf $nf topc 1 botc 0 viagate 0 conn_gates 1
        }
        tap {
            set d [expr {[lindex $item 1] eq "n" ? "nsd" : "psd"}]
            set c [expr {[lindex $item 1] eq "n" ? "nsc" : "psc"}]
            rect $d [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.8}]
            rect $c [expr {$x - 0.08}] [expr {$y + 0.12}] [expr {$x + 0.08}] [expr {$y + 0.68}]
            rect m1 [expr {$x - 0.15}] [expr {$y + 0.05}] [expr {$x + 0.15}] [expr {$y + 0.75}]
            via1 $x [expr {$y + 0.4}]
        }
        res {
            # segments in series, joined alternately over the top and bottom heads
            lassign $item - key nx
            lassign $size($key) w l
            place $name rppd 0 $x [expr {$y + $l / 2.0 + 1.14}] w $w l $l nx $nx bar 0
            for {set i 0} {$i < $nx - 1} {incr i} {
                set t [expr {$i % 2 ? "R2" : "R1"}]
                lassign [at $name ${t}_$i] xa ya
                lassign [at $name ${t}_[expr {$i + 1}]] xb -
                set dy [expr {$i % 2 ? 0.04 : -0.04}]
                rect m2 [expr {$xa - 0.18}] [expr {$ya + $dy - 0.185}] [expr {$xb + 0.18}] [expr {$ya + $dy + 0.185}]
            }
        }
    }
}

# nets with more than one terminal get wired

set uses [dict create]
foreach row $rows {
    foreach item [lindex $row 1] {
        foreach t [item_terms $item 0 0] {
            dict incr uses [lindex $t 3]
        }
    }
}
proc wired {net} {
    global uses top
    expr {[dict get $uses $net] > 1 || $net in $top}
}

# Tracks of one channel share a height where their x ranges (out to the
# risers) stay 1 um apart.
proc slots {spans} {
    set used {}
    set slot [dict create]
    dict for {net span} $spans {
        lassign $span x1 x2
        for {set i 0} {1} {incr i} {
            set free 1
            foreach other [lindex $used $i] {
                lassign $other o1 o2
                if {!($x2 + 1 < $o1 || $o2 + 1 < $x1)} { set free 0 }
            }
            if {$free} break
        }
        while {[llength $used] <= $i} { lappend used {} }
        dict set slot $net $i
        lset used $i [concat [lindex $used $i] [list $span]]
    }
    return $slot
}

proc span_add {spansvar net x} {
    upvar $spansvar spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] x1 x2
        dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# rows: track heights and positions

set y 1.6
set rowy {}
foreach row $rows {
    lassign $row kind items
    set sd [dict create]
    set g [dict create]
    set height 0
    set width [expr {-$space}]
    foreach item $items {
        set width [expr {$width + [item_width $item] + $space}]
        set height [expr {max($height, [item_height $item])}]
    }
    set x [expr {-$width / 2.0}]
    foreach item $items {
        set w [item_width $item]
        foreach t [item_terms $item [expr {$x + $w / 2.0}] 0] {
            lassign $t side tx - net
            if {![wired $net]} continue
            span_add $side $net $tx
            foreach s {-1 1} {
                if {[info exists riser($net,$s)]} { span_add $side $net $riser($net,$s) }
            }
        }
        set x [expr {$x + $w + $space}]
    }
    set sd [slots $sd]
    set g [slots $g]
    set nsd [expr {[llength $sd] ? [tcl::mathfunc::max {*}[dict values $sd]] + 1 : 0}]
    set ng [expr {[llength $g] ? [tcl::mathfunc::max {*}[dict values $g]] + 1 : 0}]
    set ybot [expr {$y + 0.4 + $nsd * $pitch + 0.5}]
    if {$kind eq "p"} { set ybot [expr {max($ybot, $y + 1.4)}] }
    lappend rowy [list $ybot $width $height $sd $g]
    set y [expr {$ybot + $height + 0.6 + $ng * $pitch + 0.3}]
}
set H [expr {$y + 1.6}]

# devices, wells, taps, stubs

set n 0
set spans [dict create]   ;# "net y" -> x of the stubs on that track
foreach row $rows r $rowy {
    lassign $row kind items
    lassign $r ybot width height sd g
    set x [expr {-$width / 2.0}]
    set wells {}
    foreach item $items {
        set w [item_width $item]
        set xc [expr {$x + $w / 2.0}]
        draw_item I[incr n] $item $xc $ybot
        if {$kind eq "p"} {
            lappend wells [list $x [expr {$x + $w}]]
        }
        foreach t [item_terms $item $xc $ybot] {
            lassign $t side tx ty net
            if {![wired $net]} {
                # a lone contact still needs the Metal2 minimum area
                rect m2 [expr {$tx - 0.1}] [expr {$ty - 0.6}] [expr {$tx + 0.1}] $ty
                continue
            }
            if {$side eq "sd"} {
                set yt [expr {$ybot - 0.9 - [dict get $sd $net] * $pitch}]
                rect m2 [expr {$tx - 0.1}] $yt [expr {$tx + 0.1}] $ty
            } else {
                set yt [expr {$ybot + $height + 0.6 + [dict get $g $net] * $pitch}]
                rect m1 [expr {$tx - 0.15}] [expr {$ty - 0.36}] [expr {$tx + 0.15}] [expr {$ty + 0.25}]
                via1 $tx $ty
                rect m2 [expr {$tx - 0.1}] [expr {$ty - 0.2}] [expr {$tx + 0.1}] $yt
            }
            via2 $tx $yt
            dict lappend spans "$net $yt" $tx
        }
        set x [expr {$x + $w + $space}]
    }
    if {[llength $wells]} {
        set x1 [lindex $wells 0 0]
        set x2 [lindex $wells end 1]
        rect nwell [expr {$x1 - 0.5}] [expr {$ybot - 0.5}] [expr {$x2 + 0.5}] [expr {$ybot + $height + 0.2}]
    }
}

# tracks, out to their risers

set tracks [dict create]
dict for {key xs} $spans {
    lassign $key net yt
    dict lappend tracks $net $yt
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    foreach s {-1 1} {
        if {[info exists riser($net,$s)]} {
            set x1 [expr {min($x1, $riser($net,$s))}]
            set x2 [expr {max($x2, $riser($net,$s))}]
            via2 $riser($net,$s) $yt
        }
    }
    rect m3 [expr {$x1 - 0.2}] [expr {$yt - 0.12}] [expr {$x2 + 0.2}] [expr {$yt + 0.12}]
}

# risers, rails and pins

rect m1 -$W 0 $W 1.0
rect m1 -$W [expr {$H - 1.0}] $W $H
foreach {key x} [array get riser] {
    lassign [split $key ,] net s
    set ys [dict get $tracks $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {$net in $top} {
        set y2 [expr {$H - 0.3}]
        via2 $x $y2
        pin $net m3 [expr {$x - 0.15}] [expr {$H - 0.6}] [expr {$x + 0.15}] $H
    }
    if {$net eq "avdd"} {
        set y2 [expr {$H - 0.5}]
        via1 $x $y2
    }
    if {$net eq "vss"} {
        set y1 0.5
        via1 $x $y1
    }
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}
foreach x1 [list -$W [expr {$W - 1}]] {
    pin vss m1 $x1 0 [expr {$x1 + 1}] 1.0
    pin avdd m1 $x1 [expr {$H - 1.0}] [expr {$x1 + 1}] $H
}

# write

catch {cellname delete (UNNAMED)}
writeall force
gds write $cell
quit -noprompt
