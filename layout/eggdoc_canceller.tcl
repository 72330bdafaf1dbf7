set cell eggdoc_canceller
cellname create $cell
load $cell
units microns
drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]
set order {avdd vss pd cancel_en cancel_fast outp outn xp xn vcm ibp_inj ibp_can}

# sizes per finger (w l); multipliers come from the finger lists below

array set size {
    xpdn {0.3 0.13}  xenn {0.3 0.13}  xfan {0.3 0.13}
    xpdp {0.6 0.13}  xenp {0.6 0.13}  xfap {0.6 0.13}
    xref {1 2}       xfsw {0.5 1}     xpb {0.5 2}      xpcb {0.5 16}
    xnb {0.5 8}      xnt {0.5 8}      xncb {0.3 20}
    xtail {0.5 2}    xinp {10 1}      xd1 {1 16}
    xlp {1 2}        xln {1 2}        xlcp {2 1}       xlcn {2 1}
    xcta {0.5 2}     xctb {0.5 2}     xsa {1.2 1}      xsb {1.2 1}
    xra {5.6 1}      xrb {5.6 1}      xcmd {1 16}      xcmm {1 16}
    xcmp {1 2}       xcf1 {10 10}     xcf2 {10 10}     xh1 {0.5 0.5}
    xid {10 0.5}     xse {10 0.13}    xsd {10 0.13}    xjp {10 0.5}     xdp {10 0.5}
    xpcan {0.3 4}    xpvbp {0.3 4}    xpvbpc {0.3 4}   xpcmfb {0.3 4}   xpinj {0.3 0.13}
    xcg {15 15}
}

# floorplan, bottom to top
#   mos TYPE SIZE CONTACTS GATES ?WELL?  contacts left to right, one gate
#                                         net (joined) or one per finger
#   tap TYPE NET                          n: well tap, p: substrate tap
#   cap SIZE NET SIDE                     half a MIM to vss, bottom plate tab
#                                         on SIDE (-1 left, 1 right)
#   gap DX

# mirror array: 200 units of xref in 5 rows of four 10-finger segments, taps
# between them. Drains are on the odd contacts and serve two fingers each,
# alternately fastd and ibp_can; one segment of the middle row has its drains
# on the even contacts instead, so that its end ones give the single fingers
# of xslow and of xfast.
proc mirror_row {r} {
    set items [list {tap n avdd}]
    set j 0
    for {set g 0} {$g < 4} {incr g} {
        set single [expr {$r == 2 && $g == 1}]
        set nets {}
        for {set k 0} {$k <= 10} {incr k} {
            if {($k % 2 == 0) != $single} {
                lappend nets avdd
            } elseif {$single && $k == 0} {
                lappend nets vbn
            } elseif {$single && $k == 10} {
                lappend nets fastd
            } else {
                set fast [expr {$r == 2 ? $j % 2 : ($j + $r) % 2 == 0}]
                lappend nets [expr {$fast ? "fastd" : "ibp_can"}]
                incr j
            }
        }
        lappend items [list mos p xref $nets ibp_can] {tap n avdd}
    }
    list p $items
}

set rows {}
# the hold switch sits between taps at the middle, its two sides alike; the
# control inverters are past a tap at the right end; the tap after the long
# xncb keeps this row's diffusion and the xd row's within 20 um of a tie (LU.b)
lappend rows {n {
    {tap p vss}
    {mos n xncb {vbpc vss} vbn}
    {tap p vss}
    {mos n xnt {vbp vss} vbn}
    {mos n xnb {vss vbn} vbn}
    {tap p vss}
    {mos n xh1 {cocp hold cocn} {enb enb}}
    {tap p vss}
    {mos n xcmd {cmd vss vcmfb} cmd}
    {tap p vss}
    {mos n xpdn {pdb vss} pd}
    {mos n xenn {vss enb} cancel_en}
    {mos n xfan {vss fastb} cancel_fast}
    {tap p vss}
}}
# xo2, xd2, xd1, xo1 on one diffusion, each sink beside its diode
lappend rows {n {
    {tap p vss}
    {mos n xd1 {cocp vss d2 vss d1 vss cocn} {d2 d2 d2 d1 d1 d1}}
    {tap p vss}
}}
for {set r 0} {$r < 5} {incr r} {
    lappend rows [mirror_row $r]
}
lappend rows {p {
    {tap n avdd}
    {mos p xcta {ta avdd ta} vbp}
    {mos p xra {vss ta vss ta vss ta vss} vcm}
    {mos p xsa {cmd ta} cocp}
    {tap n avdd}
    {mos p xinp {d1 ti d2 ti d1} {outp outn outn outp}}
    {tap n avdd}
    {mos p xsb {tb cmd} cocn}
    {mos p xrb {vss tb vss tb vss tb vss} vcm}
    {mos p xctb {tb avdd tb} vbp}
    {tap n avdd}
}}
# xlp, xcmp and xln side by side, xlcp and xlcn alike at the ends
lappend rows {p {
    {tap n avdd}
    {mos p xlcp {cocp lp} vbpc}
    {mos p xpb {vbp avdd vbp avdd vbp} vbp}
    {tap n avdd}
    {mos p xlp {lp avdd lp avdd} vcmfb}
    {mos p xcmp {vcmfb avdd vcmfb avdd} vcmfb}
    {mos p xln {avdd ln avdd ln} vcmfb}
    {tap n avdd}
    {mos p xtail {ti avdd ti avdd ti} vbp}
    {mos p xlcn {ln cocn} vbpc}
    {tap n avdd}
}}
lappend rows {p {
    {tap n avdd}
    {mos p xpcb {vbpc avdd} vbpc}
    {mos p xpcan {ibp_can avdd} pdb}
    {mos p xpvbp {vbp avdd} pdb}
    {tap n avdd}
    {mos p xfsw {vbn fastd} fastb}
    {mos p xpdp {pdb avdd} pd}
    {mos p xenp {avdd enb} cancel_en}
    {mos p xfap {avdd fastb} cancel_fast}
    {mos p xpinj {avdd ibp_inj} pdb}
    {tap n avdd}
    {mos p xpvbpc {avdd vbpc} pdb}
    {mos p xpcmfb {avdd vcmfb} pdb}
    {tap n avdd}
}}
# xcf2 in two wells on cocp at the ends, xcf1 in two on cocn between, all four
# alike; the zero gap parts the two cocn wells
lappend rows {p {
    {tap n cocp}
    {mos p xcf2 {cocp cocp cocp} cocn cocp}
    {tap n cocp}
    {gap 2.2}
    {tap n cocn}
    {mos p xcf1 {cocn cocn cocn} cocp cocn}
    {tap n cocn}
    {gap 0}
    {tap n cocn}
    {mos p xcf1 {cocn cocn cocn} cocp cocn}
    {tap n cocn}
    {gap 2.2}
    {tap n cocp}
    {mos p xcf2 {cocp cocp cocp} cocn cocp}
    {tap n cocp}
}}
# xcgp and xcgn as two halves each, ABBA
lappend rows {c {{cap xcg cocp -1} {cap xcg cocn -1} {gap 1} {cap xcg cocn 1} {cap xcg cocp 1}}}
# injector in a well on si, steering and tail on avdd, dummy in a well on sd;
# both pairs interdigitated ABBAABBA
lappend rows {p {
    {tap n si}
    {mos p xjp {xp si xn si xp si xn si xp} {cocp cocn cocn cocp cocp cocn cocn cocp} si}
    {gap 2.2}
    {mos p xse {si it si} enb}
    {mos p xid {ibp_inj avdd it avdd it avdd it avdd it avdd it avdd it avdd it avdd} ibp_inj}
    {tap n avdd}
    {mos p xsd {sd it sd} cancel_en}
    {gap 2.2}
    {mos p xdp {xp sd xn sd xp sd xn sd xp} vss sd}
    {tap n sd}
}}

# risers, inside out; mirrored pairs share an index
# a vss riser beside each Coc riser keeps the outputs and control lines off it;
# cancel_en, ibp_can, ibp_inj and cancel_fast stay where the core's pins are
set gutter(-1) {cocp vss d2 outp xp vbn vbp vbpc cancel_en ibp_can fastd ti pd avdd}
set gutter(1)  {cocn vss d1 outn xn cmd vcmfb pdb enb ibp_inj cancel_fast vcm fastb avdd}
set top {outp outn xp xn avdd}
set bottom {pd cancel_en cancel_fast vcm ibp_inj ibp_can vss}

set pitch 0.5       ;# metal3 track pitch
set rpitch 0.55     ;# riser pitch, so that the pins clear M3.b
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
        cap { return [expr {[lindex $size([lindex $item 1]) 0] + 2.4}] }
        gap { return [lindex $item 1] }
    }
}

proc item_height {item} {
    global size
    switch [lindex $item 0] {
        mos { return [expr {[lindex $size([lindex $item 2]) 0] + 0.3}] }
        tap { return 0.8 }
        cap { return [expr {[lindex $size([lindex $item 1]) 1] / 2.0 + 2.9}] }
        gap { return 0 }
    }
}

# terminals of an item centred at x with its diffusion bottom at y:
# {side x y net}, side sd (wired down) or g (wired up)
proc item_terms {item x y} {
    global size
    set terms {}
    switch [lindex $item 0] {
        mos {
            lassign $item - - key nets gates
            lassign $size($key) w l
            set p [expr {$l + 0.38}]
            set nf [expr {[llength $nets] - 1}]
            for {set k 0} {$k <= $nf} {incr k} {
                lappend terms [list sd [expr {$x + ($k - $nf / 2.0) * $p}] [expr {$y + 0.2}] [lindex $nets $k]]
            }
            set yg [expr {$y + $w + 0.5}]
            if {[llength $gates] == 1} {
                set f [expr {$nf / 2}]
                lappend terms [list g [expr {$x + ($f + 0.5 - $nf / 2.0) * $p}] $yg $gates]
            } else {
                for {set f 0} {$f < $nf} {incr f} {
                    lappend terms [list g [expr {$x + ($f + 0.5 - $nf / 2.0) * $p}] $yg [lindex $gates $f]]
                }
            }
        }
        tap {
            lappend terms [list sd $x [expr {$y + 0.4}] [lindex $item 2]]
        }
        cap {
            lassign $item - key net s
            lassign [cap_half $key $x $y $s] w l cx cy hx hy
            lappend terms [list sd [expr {$cx + $s * ($hx + 1.0)}] [expr {$cy - $hy + 0.5}] vss]
            lappend terms [list sd [expr {$cx - $s * ($hx - 2.5)}] [expr {$cy - $hy - 1.41}] $net]
        }
    }
    return $terms
}

# half of a MIM (the netlist's w by l/2) for an item centred at x
proc cap_half {key x y s} {
    global size
    lassign $size($key) w l
    set l [expr {$l / 2.0}]
    list $w $l [expr {$x - $s * 0.5}] [expr {$y + $l / 2.0 + 2.3}] [expr {$w / 2.0}] [expr {$l / 2.0}]
}

proc draw_item {name item x y} {
    global size
    switch [lindex $item 0] {
        mos {
            lassign $item - type key nets gates
            lassign $size($key) w l
            set nf [expr {[llength $nets] - 1}]
            set join [expr {[llength $gates] == 1}]
            place $name sg13_lv_${type}mos 0 $x [expr {$y + 0.095 + $w / 2.0}] \
                w $w l $l nf $nf topc 1 botc 0 viagate 0 conn_gates $join
            # contacts on narrow devices are below the Metal1 minimum area
            if {$w < 0.5} {
                for {set k 0} {$k <= $nf} {incr k} {
                    set xk [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
                    rect m1 [expr {$xk - 0.15}] [expr {$y - 0.25}] [expr {$xk + 0.15}] [expr {$y + 0.2}]
                }
            }
        }
        tap {
            set d [expr {[lindex $item 1] eq "n" ? "nsd" : "psd"}]
            set c [expr {[lindex $item 1] eq "n" ? "nsc" : "psc"}]
            rect $d [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.8}]
            rect $c [expr {$x - 0.08}] [expr {$y + 0.12}] [expr {$x + 0.08}] [expr {$y + 0.68}]
            rect m1 [expr {$x - 0.15}] [expr {$y + 0.05}] [expr {$x + 0.15}] [expr {$y + 0.75}]
            via1 $x [expr {$y + 0.4}]
        }
        cap {
            lassign $item - key net s
            lassign [cap_half $key $x $y $s] w l cx cy hx hy
            place $name cap_cmim 0 $cx $cy w $w l $l
            # bottom plate: Metal5 tab on the given side
            set xb [expr {$cx + $s * ($hx + 1.0)}]
            set yb [expr {$cy - $hy + 0.5}]
            stack 2 5 $xb $yb
            rect m5 [expr {$xb - 0.45}] [expr {$yb - 0.4}] [expr {$xb + 0.45}] [expr {$yb + 0.4}]
            rect m5 [expr {min($xb, $cx + $s * ($hx + 0.4))}] [expr {$yb - 0.4}] [expr {max($xb, $cx + $s * ($hx + 0.4))}] [expr {$yb + 0.4}]
            # top plate: TopMetal1 tab down to a stack 0.5 clear of the bottom plate
            set xt [expr {$cx - $s * ($hx - 2.5)}]
            stack 2 6 $xt [expr {$cy - $hy - 1.41}]
            rect m6 [expr {$xt - 0.82}] [expr {$cy - $hy - 2.23}] [expr {$xt + 0.82}] [expr {$cy - $hy + 0.9}]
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
    global uses top bottom
    expr {[dict get $uses $net] > 1 || $net in $top || $net in $bottom}
}

# risers just outside the widest row

set xmax 0
foreach row $rows {
    set width [expr {-$space}]
    foreach item [lindex $row 1] {
        set width [expr {$width + [item_width $item] + $space}]
    }
    set xmax [expr {max($xmax, $width / 2.0)}]
}
# the core's channels take the canceller's pins at these risers
set xg0 54.0
if {$xmax + 1.1 > $xg0} { error "rows reach the risers: $xmax" }
set nriser [expr {max([llength $gutter(-1)], [llength $gutter(1)])}]
foreach s {-1 1} {
    set i 0
    foreach net $gutter($s) {
        set riser($net,$s) [expr {$s * ($xg0 + $i * $rpitch)}]
        incr i
    }
}
foreach {a b} {cocp cocn d1 d2 outp outn xp xn lp ln ta tb si sd} {
    set partner($a) $b
    set partner($b) $a
}

# Tracks of one channel share a height where their x ranges (out to the
# risers) stay 1 um apart; a p net and its n partner are given one height
# together when they can, so that the wiring mirrors about x = 0.
#
# The guarded pair of a channel takes the slots next to the devices: Coc's
# tracks, or else the diode nodes'. A vss track lies beyond it, and a second
# one (vss2) before it where the pair needs two slots, so that no other line
# runs beside either side.
proc slots {spans pair} {
    global partner
    set used {}
    set slot [dict create]
    set quiet [concat vss2 $pair vss]
    set first [dict create]
    foreach net $quiet {
        if {[dict exists $spans $net]} { dict set first $net [dict get $spans $net] }
    }
    set spans [dict merge $first $spans]
    set guarded [llength $pair]
    set floor 0
    dict for {net span} $spans {
        if {[dict exists $slot $net]} continue
        set group [list $net]
        if {[info exists partner($net)] && [dict exists $spans $partner($net)]} {
            lassign $span a1 a2
            lassign [dict get $spans $partner($net)] b1 b2
            if {$a2 + 1 < $b1 || $b2 + 1 < $a1} {
                lappend group $partner($net)
            }
        }
        set i [expr {$guarded && $net ni $quiet ? $floor : 0}]
        for {} {1} {incr i} {
            set free 1
            foreach member $group {
                lassign [dict get $spans $member] x1 x2
                foreach other [lindex $used $i] {
                    lassign $other o1 o2
                    if {!($x2 + 1 < $o1 || $o2 + 1 < $x1)} { set free 0 }
                }
            }
            if {$free} break
        }
        while {[llength $used] <= $i} { lappend used {} }
        foreach member $group {
            dict set slot $member $i
            lset used $i [concat [lindex $used $i] [list [dict get $spans $member]]]
        }
        if {$guarded && $net in $quiet} { set floor [expr {max($floor, $i + 1)}] }
    }
    return $slot
}

proc guarded_pair {spans} {
    foreach pair {{cocp cocn} {d1 d2}} {
        foreach net $pair {
            if {[dict exists $spans $net]} { return $pair }
        }
    }
    return {}
}

proc overlap {spans a b} {
    if {![dict exists $spans $a] || ![dict exists $spans $b]} { return 0 }
    lassign [dict get $spans $a] a1 a2
    lassign [dict get $spans $b] b1 b2
    expr {!($a2 + 1 < $b1 || $b2 + 1 < $a1)}
}

# risers that a track of net from x1 to x2 runs out to; a supply's track goes
# to its nearer side only
proc reach {net x1 x2} {
    global riser
    set sides {}
    foreach s {-1 1} {
        if {[info exists riser($net,$s)]} { lappend sides $s }
    }
    if {[llength $sides] == 2 && $net in {vss avdd}} {
        if {$x2 < 0} { set sides -1 } elseif {$x1 > 0} { set sides 1 }
    }
    return $sides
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

set y 1.6                  ;# top of the vss rail plus clearance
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
        }
        set x [expr {$x + $w + $space}]
    }
    foreach side {sd g} {
        dict for {net span} [set $side] {
            foreach s [reach $net {*}$span] { span_add $side $net $riser($net,$s) }
        }
    }
    set shields {}
    foreach side {sd g} {
        set spans [set $side]
        set pair [guarded_pair $spans]
        if {[llength $pair]} {
            span_add spans vss $riser(vss,-1)
            span_add spans vss $riser(vss,1)
            if {[overlap $spans {*}$pair]} {
                dict set spans vss2 [list $riser(vss,-1) $riser(vss,1)]
            }
            lappend shields $side
        }
        set $side [slots $spans $pair]
    }
    set nsd [expr {[llength $sd] ? [tcl::mathfunc::max {*}[dict values $sd]] + 1 : 0}]
    set ng [expr {[llength $g] ? [tcl::mathfunc::max {*}[dict values $g]] + 1 : 0}]
    set ybot [expr {$y + 0.4 + $nsd * $pitch + 0.5}]
    if {$kind eq "p"} { set ybot [expr {max($ybot, $y + 1.4)}] }
    lappend rowy [list $ybot $width $height $sd $g $shields]
    set y [expr {$ybot + $height + 0.6 + $ng * $pitch - 0.3}]
}
# the core's channel 1 takes the top pins at this height
set H 122.7
if {$y + 1.6 > $H} { error "rows are [expr {$y + 1.6}] um high" }

# devices, wells, taps, stubs

set n 0
set spans [dict create]   ;# "net y" -> x of the stubs on that track
foreach row $rows r $rowy {
    lassign $row kind items
    lassign $r ybot width height sd g shields
    foreach side $shields {
        foreach net {vss vss2} {
            if {![dict exists [set $side] $net]} continue
            if {$side eq "sd"} {
                set yt [expr {$ybot - 0.9 - [dict get $sd $net] * $pitch}]
            } else {
                set yt [expr {$ybot + $height + 0.6 + [dict get $g $net] * $pitch}]
            }
            dict lappend spans "vss $yt" $riser(vss,-1) $riser(vss,1)
        }
    }
    set x [expr {-$width / 2.0}]
    set wells {}
    foreach item $items {
        set w [item_width $item]
        set xc [expr {$x + $w / 2.0}]
        draw_item I[incr n]_[lindex $item 2] $item $xc $ybot
        # gaps, n devices and substrate taps part the wells of a p row
        if {$kind eq "p"} {
            lassign $item what type
            if {$what eq "gap" || $what eq "tap" && $type eq "p" || $what eq "mos" && $type eq "n"} {
                lappend wells {}
            } else {
                set net [expr {$what eq "tap" ? [lindex $item 2] : [lindex $item 5]}]
                if {$net eq ""} { set net avdd }
                if {[llength $wells] && [lindex $wells end 0] eq $net} {
                    lset wells end 2 [expr {$x + $w}]
                } else {
                    lappend wells [list $net $x [expr {$x + $w}]]
                }
            }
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
    foreach well $wells {
        if {![llength $well]} continue
        lassign $well net x1 x2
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
    foreach s [reach $net $x1 $x2] {
        set x1 [expr {min($x1, $riser($net,$s))}]
        set x2 [expr {max($x2, $riser($net,$s))}]
        via2 $riser($net,$s) $yt
    }
    rect m3 [expr {$x1 - 0.2}] [expr {$yt - 0.12}] [expr {$x2 + 0.2}] [expr {$yt + 0.12}]
}

# risers and pins

rect m1 [expr {-$xg0 - $nriser * $rpitch}] 0 [expr {$xg0 + $nriser * $rpitch}] 1.0
rect m1 [expr {-$xg0 - $nriser * $rpitch}] [expr {$H - 1.0}] [expr {$xg0 + $nriser * $rpitch}] $H
foreach s {-1 1} {
    foreach net $gutter($s) {
        if {![dict exists $tracks $net]} {
            error "no track for $net"
        }
        set x $riser($net,$s)
        set ys [dict get $tracks $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$net in $top} {
            set y2 [expr {$H - 0.3}]
            via2 $x $y2
            pin $net m3 [expr {$x - 0.15}] [expr {$H - 0.6}] [expr {$x + 0.15}] $H
        }
        if {$net in $bottom} {
            set y1 0.3
            via2 $x $y1
            pin $net m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
        }
        if {$net eq "avdd"} { via1 $x [expr {$H - 0.6}] }
        if {$net eq "vss"} { via1 $x 0.6 }
        rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# write

catch {cellname delete (UNNAMED)}
writeall force
gds write $cell
quit -noprompt
