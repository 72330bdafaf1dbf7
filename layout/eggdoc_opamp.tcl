set cell eggdoc_opamp
cellname create $cell
load $cell
units microns
drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]
set order {avdd vss pd vgp vgn outp outn xp xn cmc ibp ibn}

# Metal3 buses: stretched over every x they must reach, drawn at the end
set reach [dict create]
proc m3bus {key x1 x2} {
    global reach
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] a b
        set x1 [expr {min($a, $x1)}]
        set x2 [expr {max($b, $x2)}]
    }
    dict set reach $key [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

# contact x positions (D0 .. Snf) and diffusion centre of a multi-finger device
proc contacts {inst nf} {
    if {$nf == 1} {
        lassign [at $inst D] x0 y0
        lassign [at $inst S] x1 -
    } else {
        lassign [at $inst D0] x0 y0
        lassign [at $inst S1] x1 -
    }
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x0 + $k * ($x1 - $x0)}]
    }
    return [list $xs $y0]
}

# Metal2 stubs from the drains (parity 0), sources (1) or all contacts (2)
# to y, with a via2 (via 1) or via1 (via -1) there, from contact first on
proc strap {inst nf parity y {via 0} {first 0}} {
    lassign [contacts $inst $nf] xs yc
    for {set k $first} {$k <= $nf} {incr k} {
        if {$parity != 2 && $k % 2 != $parity} continue
        set x [lindex $xs $k]
        rect m2 [expr {$x - 0.1}] [expr {min($yc, $y)}] [expr {$x + 0.1}] [expr {max($yc, $y)}]
        if {$via > 0} {via2 $x $y}
        if {$via < 0} {via1 $x $y}
    }
    return $xs
}

# gate pad extended sideways to x, via1 there, Metal2 to the bus at y
proc gatedrop {inst x y} {
    lassign [at $inst G] xg yg
    rect m1 [expr {min($x, $xg) - 0.1}] [expr {$yg - 0.08}] [expr {max($x, $xg)}] [expr {$yg + 0.08}]
    via1 $x $yg
    rect m2 [expr {$x - 0.1}] [expr {min($yg, $y)}] [expr {$x + 0.1}] [expr {max($yg, $y)}]
    via2 $x $y
}

# drain contact xd joined to the gate pad in Metal1
proc diode {inst xd {label D0}} {
    lassign [at $inst G] xg yg
    lassign [at $inst $label] - yd
    if {$yg > $yd} {
        rect m1 [expr {min($xd - 0.15, $xg)}] [expr {$yg - 0.37}] [expr {max($xd + 0.15, $xg)}] [expr {$yg + 0.08}]
    } else {
        rect m1 [expr {min($xd - 0.15, $xg)}] [expr {$yg - 0.08}] [expr {max($xd + 0.15, $xg)}] [expr {$yg + 0.37}]
    }
}

# Metal1 to Metal3 with a Metal2 pad big enough for M2.d
proc up13 {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via2 $x $y
}

# nmos source to a substrate tap under the device, tap to the vss track
proc subtap {inst xv} {
    lassign [at $inst S] xs ys
    lassign [at $inst D] xd -
    set x [expr {($xs + $xd) / 2}]
    set yb [expr {$ys - 1.3}]
    rect psd [expr {$x - 0.7}] [expr {$yb - 0.25}] [expr {$x + 0.7}] [expr {$yb + 0.25}]
    rect psc [expr {$x - 0.6}] [expr {$yb - 0.08}] [expr {$x + 0.6}] [expr {$yb + 0.08}]
    rect m1 [expr {$x - 0.7}] [expr {$yb - 0.15}] [expr {$x + 0.7}] [expr {$yb + 0.15}]
    rect m1 [expr {$xs - 0.08}] $yb [expr {$xs + 0.08}] $ys
    rect m1 [expr {$xv - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.7}] [expr {$yb + 0.15}]
}

proc vline {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
proc hline {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# floorplan

set W 76.0
set xspine 29.5     ;# xp and xn spines, |x|
set xvg 18.4        ;# vgp and vgn spines, |x|
set xtail 17.6      ;# tail risers, |x|
set xband 35.1      ;# output sinks and cascodes, |x|
set xfoot 29.3      ;# foot risers, |x|
set xoutfoot 40.0   ;# outfoot risers, |x|
set xstage 40.3     ;# stagep and stagen spines, |x|
set xout 41.0       ;# outp and outn spines, |x|
set xcmc 41.7       ;# cmc spines, |x|
set xibp 42.8
set xibn -0.69
set xpd -42.8
set xpdb -43.5
set xvss -48.3

set yfooter 4.395   ;# footer row, gate on top
set youtfoot 7.6    ;# outfoot link, Metal1
set ylink 8.1       ;# foot bus (Metal2) and cmc link (Metal1)
set yibn 8.75
set ysinklo 15.295  ;# lower sink row, gate on top
set ymid 20.8       ;# foot and outfoot between the sink rows
set ysinkhi 26.305  ;# upper sink row, gate below
set ypairlo 40.525  ;# lower pair row, gate below
set ytap 46.82
set ypairhi 53.115  ;# upper pair row, gate on top
set ycasc 58.475    ;# cascodes, gate on top at the cascode link
set ytailbus 61.4
set ytail 68.195
set yrail 76.2      ;# top of the tail row's avdd rail
set yfield 105.0    ;# lowest bus under the top row
set ytop 113.925    ;# top row, gate below
set H 120.8

# Metal3 bus heights: under and over the sink rows (0, 1), under and over
# the pair (2, 3), under the cascodes (c) and under the top row (4)
array set bus {
    xp0 9.3 xn0 9.9 outp0 9.3 outn0 9.3
    xp1 31.7 xn1 32.3 outp1 31.7 outn1 31.7
    xp2 32.9 xn2 33.5 vgp2 34.1 vgn2 34.7
    xpc 54.8 xnc 54.8 stagep 55.4 stagen 55.4
    vgp3 58.9 vgn3 59.5 xp3 60.1 xn3 60.7
    stagep4 105.0 stagen4 105.6 loadgate 106.2 outp4 106.8 outn4 107.4
    ibp 108.0 pdb 108.6
}

# tail

place XMTAIL sg13_lv_pmos 0 0 $ytail w 12 l 0.8 nf 60 topc 1 botc 0 viagate 0 conn_gates 1
strap XMTAIL 60 1 [expr {$yrail - 0.6}]
strap XMTAIL 60 0 $ytailbus
hline m2 $ytailbus -35.6 35.6 0.2

# input pair: ABBA over BAAB, 60 um units, dummies at the row ends

set pitch 7.0
foreach row {hi lo} pattern {{P N N P} {N P P N}} {
    set y [set ypair$row]
    set gates [expr {$row eq "hi" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    set level [expr {$row eq "hi" ? 3 : 2}]
    for {set i 0} {$i < 4} {incr i} {
        set side [lindex $pattern $i]
        set inst XMPAIR${side}_$row$i
        set x [expr {($i - 1.5) * $pitch}]
        place $inst sg13_lv_pmos 0 $x $y w 10 l 0.5 nf 6 {*}$gates viagate 0 conn_gates 1
        set net [expr {$side eq "P" ? "p" : "n"}]
        strap $inst 6 0 $bus(x$net$level) 1
        strap $inst 6 1 $ytap
        set s [expr {$x < 0 ? -1 : 1}]
        set xv [expr {$x + $s * $pitch / 2}]
        gatedrop $inst $xv $bus(vg$net$level)
        m3bus x$net$level [expr {$x - 2.64}] [expr {$x + 2.64}]
        m3bus vg$net$level $xv $xv
    }
    foreach s {-1 1} {
        set inst XDUMMY_$row$s
        set x [expr {$s * 15.74}]
        place $inst sg13_lv_pmos 0 $x $y w 10 l 0.5 nf 2 {*}$gates viagate 0 conn_gates 1
        strap $inst 2 2 $ytap
        diode $inst [expr {$x + $s * 0.88}]
    }
}

# pair well, tapped to the tail between the rows
rect nwell -17.6 34.9 17.6 58.5
rect nsd -16.8 [expr {$ytap - 0.25}] 16.8 [expr {$ytap + 0.25}]
rect nsc -16.7 [expr {$ytap - 0.08}] 16.7 [expr {$ytap + 0.08}]
hline m1 $ytap -16.8 16.8
rect via1 -16.5 [expr {$ytap - 0.1}] 16.5 [expr {$ytap + 0.1}]
hline m2 $ytap [expr {-$xtail - 0.1}] [expr {$xtail + 0.1}] 0.2
foreach s {-1 1} {
    vline m2 [expr {$s * $xtail}] $ytap $ytailbus 0.1
}

# fold sinks: 54 um units interdigitated in two rows, the sink reference
# (R) between the halves

set pitch 9.1
foreach row {hi lo} pattern {{P N P R N P N} {N P N R P N P}} {
    set y [set ysink$row]
    set gates [expr {$row eq "hi" ? "topc 0 botc 1" : "topc 1 botc 0"}]
    set level [expr {$row eq "hi" ? 1 : 0}]
    for {set i 0} {$i < 7} {incr i} {
        set side [lindex $pattern $i]
        set x [expr {$i == 3 ? 0 : ($i < 3 ? -1 : 1) * (6.5 + (abs($i - 3) - 1) * $pitch)}]
        if {$side eq "R"} {
            set inst XMREFN_$row
            place $inst sg13_lv_nmos 0 $x $y w 9 l 1 nf 1 {*}$gates viagate 0
            strap $inst 1 1 $ymid
            diode $inst $xibn D
            continue
        }
        set inst XMSINK${side}_$row$i
        place $inst sg13_lv_nmos 0 $x $y w 9 l 1 nf 6 {*}$gates viagate 0 conn_gates 1
        set net [expr {$side eq "P" ? "p" : "n"}]
        strap $inst 6 0 $bus(x$net$level) 1
        strap $inst 6 1 $ymid
        m3bus x$net$level [expr {$x - 4.14}] [expr {$x + 4.14}]
    }
    lassign [at XMREFN_$row G] - yg
    hline m1 $yg -28.9 28.9 0.08
    lappend ybar $yg
}
# ibn: the gate bars meet at the reference, its lower drain goes to the pin
vline m1 0 [expr {[lindex $ybar 1] - 0.08}] [expr {[lindex $ybar 0] + 0.08}]
lassign [at XMREFN_lo D] - yd
vline m2 $xibn $yibn $yd 0.1
via2 $xibn $yibn
vline m3 $xibn 0 $yibn
pin ibn m3 [expr {$xibn - 0.15}] 0 [expr {$xibn + 0.15}] 0.5
hline m2 $ymid [expr {-$xfoot - 0.1}] [expr {$xfoot + 0.1}] 0.2

# output sinks at the ends of the sink rows, cascodes above them; the lower
# n row has one more finger at its inner end, the replica diode XMREPDIODE

foreach s {-1 1} net {p n} {
    set x [expr {$s * $xband}]
    foreach row {lo hi} level {0 1} {
        set gates [expr {$row eq "hi" ? "topc 0 botc 1" : "topc 1 botc 0"}]
        set inst XMOSINK[string toupper $net]_$row
        set nf [expr {$inst eq "XMOSINKN_lo" ? 11 : 10}]
        set first [expr {$nf - 10}]
        set xc [expr {$x - $first * 0.44}]
        place $inst sg13_lv_nmos 0 $xc [set ysink$row] w 9 l 0.5 nf $nf {*}$gates viagate 0 conn_gates 1
        strap $inst $nf 0 $bus(out$net$level) 1 [expr {2 * $first}]
        strap $inst $nf 1 $ymid
        m3bus out$net$level [expr {$x - 4.4}] [expr {$x + 4.4}]
        m3bus out$net$level [expr {$s * $xout}] [expr {$s * $xout}]
        # cmc: gate bar out to the cmc spine
        lassign [at $inst G] - yg
        hline m1 $yg [expr {$xc - $s * (4.2 + $first * 0.44)}] [expr {$s * $xcmc}] 0.08
        up13 [expr {$s * $xcmc}] $yg
        if {$first} {
            # replica diode: its drain to the gate bar
            lassign [at $inst D0] xd -
            rect m1 [expr {$xd - 0.15}] [expr {$yg - 0.37}] [expr {$xd + 0.54}] [expr {$yg + 0.08}]
        }
    }
    hline m2 $ymid [expr {$x - $s * 4.5}] [expr {$s * ($xoutfoot + 0.1)}] 0.2
    vline m2 [expr {$s * $xoutfoot}] $youtfoot $ymid 0.1
    via1 [expr {$s * $xoutfoot}] $youtfoot
    vline m2 [expr {$s * $xfoot}] $ylink $ymid 0.1
    vline m3 [expr {$s * $xcmc}] 0.3 $H
    up13 [expr {$s * $xcmc}] $ylink
    vline m3 [expr {$s * $xout}] 0 $H
    pin out$net m3 [expr {$s * $xout - 0.15}] 0 [expr {$s * $xout + 0.15}] 0.5
    pin out$net m3 [expr {$s * $xout - 0.15}] [expr {$H - 0.5}] [expr {$s * $xout + 0.15}] $H

    set inst XMCASC[string toupper $net]
    place $inst sg13_lv_nmos 0 $x $ycasc w 5 l 0.5 nf 10 topc 1 botc 0 viagate 0 conn_gates 1
    strap $inst 10 1 $bus(x${net}c) 1
    strap $inst 10 0 $bus(stage$net) 1
    m3bus x${net}c [expr {$x - 4.4}] [expr {$x + 4.4}]
    m3bus stage$net [expr {$x - 4.4}] [expr {$x + 4.4}]
    m3bus stage$net [expr {$s * $xstage}] [expr {$s * $xstage}]
    vline m3 [expr {$s * $xstage}] $bus(stage$net) $bus(stage${net}4)
}
pin cmc m3 [expr {-$xcmc - 0.15}] [expr {$H - 0.5}] [expr {-$xcmc + 0.15}] $H

# cascode gates joined across the cell
lassign [at XMCASCP G] - yg
hline m1 $yg -39.0 47.15 0.08

# substrate tie over the upper sink row, down to the rail at the ends
rect psd -40.0 31.8 40.0 32.3
rect psc -39.9 31.97 39.9 32.13
hline m1 32.05 -40.75 40.75
foreach s {-1 1} {
    via1 [expr {$s * 40.6}] 32.05
    vline m2 [expr {$s * 40.6}] 0.6 32.05 0.1
}
# ties under the cascodes, up from the sink tie in Metal1
foreach s {-1 1} {
    rect psd [expr {$s * 30.6}] 53.3 [expr {$s * 39.6}] 53.8
    rect psc [expr {$s * 30.7}] 53.47 [expr {$s * 39.5}] 53.63
    hline m1 53.55 [expr {$s * 30.6}] [expr {$s * 40.75}]
    vline m1 [expr {$s * 40.6}] 32.05 53.55
}

# footers: foot in the middle, outfoot under the output sinks

foreach s {-1 1} {
    set inst XMFOOT_$s
    place $inst sg13_lv_nmos 0 [expr {$s * 4.0}] $yfooter w 5 l 0.13 nf 8 topc 1 botc 0 viagate 0 conn_gates 1
    strap $inst 8 1 0.6
    strap $inst 8 0 $ylink
    set inst XMOUTFOOT_$s
    place $inst sg13_lv_nmos 0 [expr {$s * $xband}] $yfooter w 5 l 0.13 nf 10 topc 1 botc 0 viagate 0 conn_gates 1
    strap $inst 10 1 0.6
    strap $inst 10 0 $youtfoot -1
}
lassign [at XMFOOT_1 G] - yg
hline m1 $yg -37.8 37.8 0.08
hline m1 $youtfoot [expr {-$xoutfoot - 0.15}] [expr {$xoutfoot + 0.15}]
hline m2 $ylink [expr {-$xfoot - 0.1}] [expr {$xfoot + 0.1}] 0.2
hline m1 $ylink [expr {-$xcmc - 0.15}] [expr {$xcmc + 0.15}]

# spines: xp and xn to the bottom edge, vgp and vgn to the sides

foreach s {-1 1} net {p n} {
    set x [expr {$s * $xspine}]
    foreach level {0 1 2 3 c} {
        m3bus x$net$level $x $x
    }
    vline m3 $x 0 $bus(x${net}3)
    pin x$net m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
    set x [expr {$s * $xvg}]
    m3bus vg${net}2 $x $x
    m3bus vg${net}3 $x $x
    vline m3 $x $bus(vg${net}2) $bus(vg${net}3)
    # out to the side in Metal2, under the spines
    set y $bus(vg${net}2)
    set xe [expr {$s * ($W - 0.3)}]
    via2 $x $y
    hline m2 $y $x $xe 0.1
    via2 $xe $y
    pin vg$net m3 [expr {min($s * ($W - 0.6), $s * $W)}] [expr {$y - 0.15}] [expr {max($s * ($W - 0.6), $s * $W)}] [expr {$y + 0.15}]
}

# top row: output pmos at the ends, loads in the middle (P N N P),
# tail reference beside the p half

foreach s {-1 1} net {p n} {
    set N [string toupper $net]
    set x [expr {$s * 30.3}]
    place XMOUT$N sg13_lv_pmos 0 $x $ytop w 10 l 0.5 nf 20 topc 0 botc 1 viagate 0 conn_gates 1
    strap XMOUT$N 20 1 [expr {$H - 0.6}]
    strap XMOUT$N 20 0 $bus(out${net}4) 1
    m3bus out${net}4 [expr {$x - 8.8}] [expr {$x + 8.8}]
    m3bus out${net}4 [expr {$s * $xout}] [expr {$s * $xout}]
    set xv [expr {$s * 20.5}]
    gatedrop XMOUT$N $xv $bus(stage${net}4)
    m3bus stage${net}4 $xv [expr {$s * $xstage}]
}
foreach i {0 1 2 3} N {P N N P} {
    set net [string tolower $N]
    set x [expr {($i - 1.5) * 3.0}]
    set inst XMLOAD${N}_$i
    place $inst sg13_lv_pmos 0 $x $ytop w 10 l 0.5 nf 2 topc 0 botc 1 viagate 0 conn_gates 1
    strap $inst 2 1 [expr {$H - 0.6}]
    strap $inst 2 0 $bus(stage${net}4) 1
    m3bus stage${net}4 [expr {$x - 0.88}] [expr {$x + 0.88}]
    set xv [expr {$i == 0 ? -6.0 : ($i == 3 ? 6.0 : 0.0)}]
    gatedrop $inst $xv $bus(loadgate)
    m3bus loadgate $xv $xv
}
# output-branch replica beside the n half, drain over to the right cmc spine in Metal4
set xrep 18.5
place XMREPLICA sg13_lv_pmos 0 $xrep $ytop w 10 l 0.5 nf 1 topc 0 botc 1 viagate 0
strap XMREPLICA 1 1 [expr {$H - 0.6}]
lassign [at XMREPLICA D] xd yd
set yhop 111.0
vline m2 $xd $yd $yhop 0.1
via2 $xd $yhop
rect m3 [expr {$xd - 0.15}] [expr {$yhop - 0.3}] [expr {$xd + 0.15}] [expr {$yhop + 0.3}]
via3 $xd $yhop
hline m4 $yhop [expr {$xd - 0.15}] [expr {$xcmc + 0.15}] 0.2
via3 $xcmc $yhop

# its gate filter under the n half's averaging capacitor: 16 segments of 17 um,
# both ends on top, the inner one to loadgate and the outer one up to the gate
set R XRREPLICA
place $R rppd 0 10.5 90.0 w 0.5 l 17 nx 16 bar 0
for {set i 0} {$i < 15} {incr i} {
    set t [expr {$i % 2 ? "R1" : "R2"}]
    lassign [at $R ${t}_$i] xhead yhead
    lassign [at $R ${t}_[expr {$i + 1}]] xnext -
    set dy [expr {$i % 2 ? -0.04 : 0.04}]
    rect m2 [expr {min($xhead, $xnext) - 0.18}] [expr {$yhead + $dy - 0.185}] [expr {max($xhead, $xnext) + 0.18}] [expr {$yhead + $dy + 0.185}]
}
lassign [at $R R1_0] xo yo
lassign [at $R R1_15] xi -
foreach x [list $xo $xi] {
    rect m2 [expr {$x - 0.18}] [expr {$yo - 0.45}] [expr {$x + 0.18}] [expr {$yo + 0.145}]
}
vline m2 $xo $yo $bus(loadgate) 0.1
via2 $xo $bus(loadgate)
m3bus loadgate $xo $xo
lassign [at XMREPLICA G] xg yg
set xv [expr {$xg - 1.2}]
hline m1 $yg [expr {$xv - 0.15}] [expr {$xg + 0.45}] 0.08
vline m2 $xi $yo 107.15 0.15
hline m2 107.0 [expr {$xi + 0.15}] [expr {$xv - 0.15}] 0.15
vline m2 $xv 106.85 $yg 0.15
via1 $xv $yg
place XMREFP sg13_lv_pmos 0 -14.0 [expr {$ytop - 0.5}] w 9 l 0.8 nf 4 topc 0 botc 1 viagate 0 conn_gates 1
strap XMREFP 4 1 [expr {$H - 0.6}]
set xref [strap XMREFP 4 0 $bus(ibp) 1]
gatedrop XMREFP -11.0 $bus(ibp)
# over the output pmos in Metal4 to the ibp track, clear of the outn bus
set xup 17.1
set yibp4 113.0
m3bus ibp [lindex $xref 0] $xup
vline m3 $xup $bus(ibp) $yibp4
via3 $xup $yibp4
hline m4 $yibp4 [expr {$xup - 0.15}] [expr {$xibp + 0.15}] 0.2
via3 $xibp $yibp4

# common-mode average: resistors outside, capacitors inside, both ends
# reaching up to the stage and loadgate buses

foreach s {-1 1} net {p n} {
    set N [string toupper $net]
    set cx [expr {$s * 11.5}]
    set cy 91.0
    place XCCM$N cap_cmim 0 $cx $cy w 20 l 20
    # top plate (stage): TopMetal1 tab on the outer corner
    set xtab [expr {$cx + $s * 8.9}]
    set ytab [expr {$cy + 11.41}]
    stack 3 6 $xtab $ytab
    rect m6 [expr {$xtab - 0.82}] [expr {$cy + 9.1}] [expr {$xtab + 0.82}] [expr {$cy + 12.23}]
    vline m3 $xtab $ytab $bus(stage${net}4)
    m3bus stage${net}4 $xtab $xtab
    # bottom plate (loadgate): Metal5 tab on the inner corner
    set xm [expr {$cx - $s * 11.0}]
    set ym [expr {$cy + 10.2}]
    stack 3 5 $xm $ym
    rect m5 [expr {min($cx - $s * 10.4, $cx - $s * 11.3)}] [expr {$cy + 9.8}] [expr {max($cx - $s * 10.4, $cx - $s * 11.3)}] [expr {$cy + 10.6}]
    set xl [expr {$s * 8.5}]
    hline m3 $ym $xm $xl
    via2 $xl $ym
    vline m2 $xl $ym $bus(loadgate) 0.1
    via2 $xl $bus(loadgate)
    m3bus loadgate $xl $xl

    # 290 um as 12 segments in series; the ends R1_0 (stage) and R1_11
    # (loadgate) both on top
    set R XRCM$N
    place $R rppd [expr {$s < 0 ? "0" : "h"}] [expr {$s * 31.0}] 90.6 w 0.5 l 24.17 nx 12 bar 0
    for {set i 0} {$i < 11} {incr i} {
        set t [expr {$i % 2 ? "R1" : "R2"}]
        lassign [at $R ${t}_$i] xhead yhead
        lassign [at $R ${t}_[expr {$i + 1}]] xnext -
        set dy [expr {$i % 2 ? -0.04 : 0.04}]
        rect m2 [expr {min($xhead, $xnext) - 0.18}] [expr {$yhead + $dy - 0.185}] [expr {max($xhead, $xnext) + 0.18}] [expr {$yhead + $dy + 0.185}]
    }
    lassign [at $R R1_0] xo yo
    lassign [at $R R1_11] xi -
    foreach x [list $xo $xi] {
        rect m2 [expr {$x - 0.18}] [expr {$yo - 0.45}] [expr {$x + 0.18}] [expr {$yo + 0.145}]
    }
    via2 $xo $yo
    vline m3 $xo $yo $bus(stage${net}4)
    m3bus stage${net}4 $xo $xo
    set xj [expr {$s * 25.9}]
    vline m2 $xi $yo 103.7 0.1
    hline m2 103.6 $xi $xj 0.1
    vline m2 $xj 103.5 $bus(loadgate) 0.1
    via2 $xj $bus(loadgate)
    m3bus loadgate $xj $xj
}

# Miller capacitors and zero resistors in the side columns

foreach s {-1 1} net {p n} {
    set N [string toupper $net]
    set cx [expr {$s * 59.9}]
    set cy 93.0
    place XCC$N cap_cmim 0 $cx $cy w 30 l 30
    # bottom plate (out): Metal5 tab over the cmc spine to the out spine
    rect m5 [expr {min($s * 40.8, $s * 44.7)}] [expr {$cy - 15.6}] [expr {max($s * 40.8, $s * 44.7)}] [expr {$cy - 14.8}]
    stack 3 5 [expr {$s * $xout}] [expr {$cy - 15.2}]
    # top plate (zero): TopMetal1 tab on the outer corner
    set xtab [expr {$s * 73.8}]
    set ytab [expr {$cy - 16.41}]
    stack 3 6 $xtab $ytab
    rect m6 [expr {$xtab - 0.82}] [expr {$cy - 17.23}] [expr {$xtab + 0.82}] [expr {$cy - 14.1}]

    set R XRZ$N
    place $R rppd 0 [expr {$s * 72.0}] 56.0 w 2 l 3 nx 1 bar 0
    lassign [at $R R1] xr y1
    lassign [at $R R2] - y2
    via2 $xr $y1
    vline m3 $xr $y1 $ytab
    hline m3 $ytab $xr $xtab
    # stage: under the cmc and out spines in Metal2
    hline m2 $y2 $xr [expr {$s * $xstage}] 0.1
    via2 [expr {$s * $xstage}] $y2
    vline m3 [expr {$s * $xstage}] $y2 $bus(stage$net)
}

# cascode bias beside the n half: feed from ibp, diode stack down to foot

place XMCASCFEED sg13_lv_pmos 0 47.0 67.895 w 12 l 0.8 nf 1 topc 1 botc 0 viagate 0
strap XMCASCFEED 1 1 [expr {$yrail - 0.6}]
strap XMCASCFEED 1 0 61.1 -1
# feed gate onto the tail gate line
rect m1 [expr {$xibp - 0.15}] 73.94 46.8 74.4
rect nwell 45.0 61.3 49.0 [expr {$yrail - 0.2}]
rect nsd 45.3 [expr {$yrail - 1.1}] 48.7 [expr {$yrail - 0.6}]
rect nsc 45.4 [expr {$yrail - 0.93}] 48.6 [expr {$yrail - 0.77}]

place XMSHIFT sg13_lv_nmos 0 47.0 25.195 w 7 l 1 nf 1 topc 1 botc 0 viagate 0
diode XMSHIFT 46.31 D
strap XMSHIFT 1 1 $ymid -1
hline m1 $ymid $xfoot 47.85
via1 $xfoot $ymid
place XMCASCBIAS sg13_lv_nmos 0 47.0 31.695 w 4 l 0.5 nf 1 topc 1 botc 0 viagate 0
diode XMCASCBIAS 46.56 D
lassign [at XMSHIFT G] xpad ypad
hline m1 $ypad $xpad 48.35 0.08
via1 48.2 $ypad
vline m2 48.2 $ypad 30.6 0.1
hline m2 30.5 47.34 48.3 0.1
lassign [at XMCASCBIAS G] xpad ypad
vline m1 $xpad $ypad 61.1
rect psd 49.6 22.0 50.4 33.0
rect psc 49.92 22.1 50.08 32.9
vline m1 50.0 0 33.0

# power-down switches in the top row: drain to its bus, gate to pdb

foreach inst {XMPDSTAGEP XMPDSTAGEN XMPDLOAD XMPDREFP} x {-9.5 9.5 12.5 15.5} w {1 1 1 2} net {stagep4 stagen4 loadgate ibp} {
    place $inst sg13_lv_pmos 0 $x [expr {108.8 + $w / 2.0 + 0.125 - 0.095}] w $w l 0.13 nf 1 topc 0 botc 1 viagate 0
    strap $inst 1 1 [expr {$H - 0.6}]
    lassign [strap $inst 1 0 $bus($net) 1] xd
    m3bus $net $xd $xd
    gatedrop $inst [expr {$x + 0.9}] $bus(pdb)
    rect m2 [expr {$x + 0.75}] [expr {$bus(pdb) - 0.15}] [expr {$x + 1.05}] [expr {$bus(pdb) + 0.35}]
    m3bus pdb [expr {$x + 0.9}] [expr {$x + 0.9}]
}

# inverter and pd switches in the left column, on the pd and pdb tracks

place XMPDINVP sg13_lv_pmos 0 -47.0 73.395 w 1 l 0.13 nf 1 topc 1 botc 0 viagate 0
strap XMPDINVP 1 1 [expr {$yrail - 0.6}]
rect nwell -49.0 71.5 -45.0 [expr {$yrail - 0.2}]
rect nsd -48.7 [expr {$yrail - 1.1}] -45.3 [expr {$yrail - 0.6}]
rect nsc -48.6 [expr {$yrail - 0.93}] -45.4 [expr {$yrail - 0.77}]
place XMPDINVN sg13_lv_nmos 0 -47.0 25.195 w 0.5 l 0.13 nf 1 topc 1 botc 0 viagate 0
subtap XMPDINVN $xvss
# Metal2 area on the unused source stub
lassign [at XMPDINVN S] xsrc ysrc
rect m2 [expr {$xsrc - 0.1}] [expr {$ysrc - 0.35}] [expr {$xsrc + 0.1}] [expr {$ysrc + 0.4}]
place XMPDCMC sg13_lv_nmos 0 -47.0 14.095 w 1 l 0.13 nf 1 topc 1 botc 0 viagate 0
subtap XMPDCMC $xvss
place XMPDCASC sg13_lv_nmos 0 -47.0 57.595 w 1 l 0.13 nf 1 topc 1 botc 0 viagate 0
subtap XMPDCASC $xvss
vline m1 $xvss 0 [expr {[lindex [at XMPDCASC S] 1] - 1.3}]
foreach inst {XMPDINVP XMPDINVN XMPDCMC XMPDCASC} {
    lassign [at $inst G] xpad ypad
    hline m1 $ypad $xpad $xpd 0.08
    up13 $xpd $ypad
}
# inverter drains to pdb
foreach inst {XMPDINVP XMPDINVN} dy {-1.2 1.0} {
    lassign [at $inst D] xd yd
    set y [expr {$yd + $dy}]
    vline m2 $xd $yd $y 0.1
    hline m2 $y [expr {$xd - 0.1}] $xpdb 0.1
    via2 $xpdb $y
}
# cmc and cascode switches
lassign [at XMPDCMC D] xd yd
vline m2 $xd $yd 12.6 0.1
hline m2 12.6 [expr {$xd - 0.1}] -$xcmc 0.1
via2 -$xcmc 12.6
lassign [at XMPDCASC D] xd yd
vline m2 $xd $yd 61.1 0.1
via1 $xd 61.1
hline m1 61.1 -39.0 [expr {$xd - 0.15}] 0.08

# pd: pin, the inverter and the switches above; a Metal1 line under the
# footer row to the ibn switch in the middle
vline m3 $xpd 0 [lindex [at XMPDINVP G] 1]
pin pd m3 [expr {$xpd - 0.15}] 0 [expr {$xpd + 0.15}] 0.5
up13 $xpd 2.5
vline m1 $xpd 1.42 2.5
hline m1 1.5 [expr {$xpd - 0.15}] 0.08 0.08
place XMPDREFN sg13_lv_nmos 0 0 3.33 w 2 l 0.13 nf 1 topc 0 botc 1 viagate 0
vline m1 0 1.42 [lindex [at XMPDREFN G] 1] 0.08
strap XMPDREFN 1 1 0.6
lassign [at XMPDREFN D] xd yd
vline m2 $xd $yd 5.5 0.1
hline m2 5.5 $xibn [expr {$xd + 0.1}] 0.1
via2 $xibn 5.5

# pdb: footer gates up the left track, into the top field under the spines
lassign [at XMFOOT_1 G] - yg
hline m1 $yg -37.8 $xpdb 0.08
up13 $xpdb $yg
vline m3 $xpdb $yg $bus(pdb)
via2 $xpdb $bus(pdb)
hline m2 $bus(pdb) $xpdb -40.0 0.1
via2 -40.0 $bus(pdb)
m3bus pdb -40.0 -40.0

# top row well, tap and rail; straps down to the tail row's rail
rect nwell -39.9 [expr {$yfield + 3.3}] 39.9 [expr {$H - 0.2}]
rect nsd -39.5 [expr {$H - 1.1}] 39.5 [expr {$H - 0.6}]
rect nsc -39.4 [expr {$H - 0.93}] 39.4 [expr {$H - 0.77}]
rect m1 -$W [expr {$H - 1.3}] $W $H
rect m2 -$W [expr {$H - 1.3}] $W $H
rect via1 -39.4 [expr {$H - 0.6}] 39.4 [expr {$H - 0.4}]
# one strap only: the left side is kept free for pdb in Metal2
vline m2 39.7 [expr {$yrail - 0.6}] [expr {$H - 0.6}] 0.1

dict for {key span} $reach {
    lassign $span x1 x2
    hline m3 $bus($key) [expr {$x1 - 0.15}] [expr {$x2 + 0.15}]
}

# ibp track: tail gate out to the right, down to the pin
lassign [at XMTAIL G] - yg
hline m1 $yg 34.5 [expr {$xibp + 0.15}] 0.08
up13 $xibp $yg
vline m3 $xibp 0 $yibp4
pin ibp m3 [expr {$xibp - 0.15}] 0 [expr {$xibp + 0.15}] 0.5

# rails and taps

rect nwell -36.2 [expr {$ytailbus + 0.4}] 36.2 [expr {$yrail - 0.2}]
rect nsd -35.9 [expr {$yrail - 1.1}] 35.9 [expr {$yrail - 0.6}]
rect nsc -35.8 [expr {$yrail - 0.93}] 35.8 [expr {$yrail - 0.77}]
rect m1 -$W [expr {$yrail - 1.3}] $W $yrail
rect m2 -$W [expr {$yrail - 1.3}] $W $yrail
rect via1 -35.8 [expr {$yrail - 0.6}] 35.8 [expr {$yrail - 0.4}]
rect psd -40.0 0.25 40.0 0.95
rect psc -39.9 0.52 39.9 0.68
rect m1 -$W 0 $W 1.2
rect m2 -$W 0 $W 1.2
rect via1 -39.9 0.5 39.9 0.7
foreach x1 [list -$W [expr {$W - 1}]] {
    pin avdd m2 $x1 [expr {$H - 1.3}] [expr {$x1 + 1}] $H
    pin vss m2 $x1 0 [expr {$x1 + 1}] 1.2
}

# write

catch {cellname delete (UNNAMED)}
writeall force
gds write $cell
quit -noprompt
