set cell eggdoc_gain_bank
cellname create $cell
load $cell
units microns
drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]
set order {avdd vss inp inn vgp vgn outp outn g0 g1}

# The vgp half sits above the middle channel and the vgn half below it, one
# the mirror image of the other: v is the distance from the middle axis,
# toward the outer edge of the half being drawn.
proc yv {v} { expr {$::ym + $::d * $v} }
proc vr {layer x1 v1 x2 v2} {
    set y1 [yv $v1]
    set y2 [yv $v2]
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}
proc vvia1 {x v} { via1 $x [yv $v] }
proc vvia2 {x v} { via2 $x [yv $v] }
proc vstack {bot top x v} { stack $bot $top $x [yv $v] }

# floorplan

set p 2.48          ;# unit pitch of the rppd rows
set x0 5.4          ;# unit 0
proc ux {i} { expr {$::x0 + $i * $::p} }
set xg [expr {[ux 30] + 9.6}]   ;# right gutter
set Wd [expr {$xg + 7.0}]
set rc 15.88        ;# row centre
set vi 8.04         ;# inner head pads
set vo 23.72        ;# outer head pads
set vs0 28.8        ;# feedback switch diffusion, outer channel
set vbus [expr {$vs0 + 11.3}]
set vtop [expr {$vs0 + 14.9}]
set ym [expr {13.0 + $vtop}]
set H [expr {$ym + $vtop}]

# Units 0 to 31 of each row: dummy, shunts 2r (1), r (2, 3) and r/2 (4 to
# 7), then fd fb fc fa, the input unit (19), fa fc fb fd and a dummy. Each
# feedback arm is split evenly about the input unit, starts at the output
# on the left and ends at the virtual ground or its switch on the right;
# cross tracks join its halves. Links join outer (o) and inner (i) heads.
set cross {18 23 14 24 12 26}
set olinks {16 17 21 22 10 11 27 28 19 20 1 2 2 3 3 4 4 5 5 6 6 7}
set ilinks {15 16 17 18 22 23 20 21 13 14 24 25 9 10 11 12 26 27 28 29 2 3 4 5 5 6 6 7}

proc half {vg out sp8 sp4 sp2 in m2 m1 m0} {
    global p vi vo vs0 vbus vtop xg cross olinks ilinks rc d
    set N [expr {$d > 0 ? "P" : "N"}]

    # resistor row, 32 units of 2 um by 15.2 um
    place XR$N rppd 0 [ux 15.5] [yv $rc] w 2 l 15.2 nx 32 bar 0
    foreach {a b} $olinks { vr m2 [expr {[ux $a] - 0.18}] [expr {$vo - 0.185}] [expr {[ux $b] + 0.18}] [expr {$vo + 0.185}] }
    foreach {a b} $ilinks { vr m2 [expr {[ux $a] - 0.18}] [expr {$vi - 0.185}] [expr {[ux $b] + 0.18}] [expr {$vi + 0.185}] }
    foreach i {0 31} {
        vr m1 [expr {[ux $i] - 0.5}] [expr {$rc + 7.8}] [expr {[ux $i] + 0.5}] [expr {$rc + 8.6}]
        vr m1 [expr {[ux $i] - 0.5}] [expr {$rc - 8.6}] [expr {[ux $i] + 0.5}] [expr {$rc - 7.8}]
    }

    # outer channel: output track and the cross tracks
    set vout 25.3
    foreach i {8 9 13 15} {
        vr m2 [expr {[ux $i] - 0.15}] $vo [expr {[ux $i] + 0.15}] $vout
        vvia2 [ux $i] $vout
    }
    set xend [expr {$d > 0 ? $xg : 1.0}]
    vr m3 [expr {min([ux 8], $xend) - 0.2}] [expr {$vout - 0.15}] [expr {max([ux 15], $xend) + 0.2}] [expr {$vout + 0.15}]
    set v 26.0
    foreach {a b} $cross {
        foreach i [list $a $b] {
            vr m2 [expr {[ux $i] - 0.15}] $vo [expr {[ux $i] + 0.15}] $v
            vvia2 [ux $i] $v
        }
        vr m3 [expr {[ux $a] - 0.2}] [expr {$v - 0.15}] [expr {[ux $b] + 0.2}] [expr {$v + 0.15}]
        set v [expr {$v + 0.7}]
    }

    # feedback switches over their arms' ends, at the virtual-ground end:
    # sources strapped straight down to the end unit, drains up to the bus
    set orient [expr {$d > 0 ? "topc 1 botc 0" : "topc 0 botc 1"}]
    foreach key {4 8 2} nf {8 4 16} unit {25 29 30} xc [list [ux 25] [ux 29] [expr {[ux 30] + 3.63}]] \
        gate [list t2 t3 t1] side {-1 -1 1} vline [list [expr {$vs0 + 14.1}] [expr {$vs0 + 13.3}] [expr {$vs0 + 12.5}]] {
        set inst XSW$N$key
        place $inst sg13_lv_nmos 0 $xc [yv [expr {$vs0 + 5.095}]] w 10 l 0.13 nf $nf {*}$orient viagate 0 conn_gates 1
        set xa [expr {$xc - $nf * 0.255}]
        set xb [expr {$xc + $nf * 0.255}]
        # the kit's contacts carry Metal2, so the source bar lies under the diffusion
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$xa + $k * 0.51}]
            if {$k % 2} {
                vvia2 $x [expr {$vs0 + 9.5}]
            } else {
                vr m2 [expr {$x - 0.1}] [expr {$vs0 - 0.7}] [expr {$x + 0.1}] [expr {$vs0 + 0.1}]
            }
        }
        vr m2 [expr {$xa - 0.1}] [expr {$vs0 - 0.7}] [expr {$xb + 0.1}] [expr {$vs0 - 0.3}]
        set xu [ux $unit]
        vr m2 [expr {$xu - 0.9}] [expr {$vo - 0.185}] [expr {$xu + 0.9}] [expr {$vs0 - 0.3}]
        vr m3 [expr {$xa + 0.51 - 0.15}] [expr {$vs0 + 9.3}] [expr {$xb - 0.51 + 0.15}] [expr {$vbus + 0.5}]
        # gate: bar out to a stack beside the device, Metal4 line to the gutter
        set xs [expr {$side < 0 ? $xa - 0.75 : $xb + 0.75}]
        vr m1 [expr {min($xs, $xa) - 0.2}] [expr {$vs0 + 10.14}] [expr {max($xs, $xb) + 0.2}] [expr {$vs0 + 10.3}]
        vstack 1 4 $xs [expr {$vs0 + 10.22}]
        vr m4 [expr {$xs - 0.2}] [expr {$vs0 + 10.0}] [expr {$xs + 0.2}] [expr {$vline + 0.2}]
        vr m4 [expr {$xs - 0.2}] [expr {$vline - 0.2}] [gutter $gate] [expr {$vline + 0.2}]
        vstack 4 5 [gutter $gate] $vline
    }

    # virtual-ground bus: the switch drains, the input unit and fa's end
    # (19, 20), the shunt units (1 to 7)
    set xbus [expr {$d > 0 ? 2.4 : [gutter vgn]}]
    vr m3 [expr {min($xbus, [ux 1]) - 0.3}] [expr {$vbus - 0.5}] [expr {max($xbus, [ux 30] + 7.86)}] [expr {$vbus + 0.5}]
    foreach i {4 19} {
        vr m2 [expr {[ux $i] - 0.15}] $vo [expr {[ux $i] + 0.15}] $vbus
        vvia2 [ux $i] $vbus
    }

    # middle channel: fd's cross track, the input unit's inner end
    vr m2 [expr {[ux 8] - 0.15}] $vi [expr {[ux 8] + 0.15}] 6.7
    vr m2 [expr {[ux 30] - 0.15}] $vi [expr {[ux 30] + 0.15}] 6.7
    vvia2 [ux 8] 6.7
    vvia2 [ux 30] 6.7
    vr m3 [expr {[ux 8] - 0.2}] 6.55 [expr {[ux 30] + 0.2}] 6.85
    vr m2 [expr {[ux 19] - 0.15}] $vi [expr {[ux 19] + 0.15}] 2.4
    vstack 2 4 [ux 19] 2.4
    vr m4 [ux 19] 2.2 [gutter $in] 2.6
    vstack 4 5 [gutter $in] 2.4
}

# right gutter: outn in Metal3, the rest in Metal5
proc gutter {net} {
    global xg
    expr {$xg + [dict get {outn 0 t1 1.2 t2 2.2 t3 3.2 vgn 4.2 inp 5.2 inn 6.2} $net]}
}

set d 1
half vgp outn sp8 sp4 sp2 inp m2p m1p m0p
set d -1
half vgn outp sn8 sn4 sn2 inn m2n m1n m0n

# shunt switches between the halves: drains up to the vgp units, sources
# down to the vgn units, gates out to stacks on their left
set d 1
set xb [expr {[ux 1] - 1.24}]
foreach inst {XSH2 XSH1 XSH0} nf {2 4 8} x1 {1.6 4.52 8.46} vline {3.4 4.2 5.0} gate {t3 t2 t1} \
    up {{1 1} {2 3} {4 5}} {
    set xa [expr {$xb + $x1 + 0.15}]
    set xc [expr {$xa + $nf * 0.255}]
    set xe [expr {$xa + $nf * 0.51}]
    place $inst sg13_lv_nmos 0 $xc [yv 0.095] w 12 l 0.13 nf $nf topc 1 botc 0 viagate 0 conn_gates 1
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xa + $k * 0.51}]
        set v [expr {$k % 2 ? 6.8 : -6.8}]
        vr m2 [expr {$x - 0.1}] [expr {$v > 0 ? 5.9 : -5.9}] [expr {$x + 0.1}] $v
    }
    vr m2 [expr {$xa - 0.1}] 6.6 [expr {$xe + 0.1}] 7.0
    vr m2 [expr {$xa - 0.1}] -7.0 [expr {$xe + 0.1}] -6.6
    lassign $up ua ub
    set s1 [expr {max($xa - 0.1, [ux $ua] - 0.9)}]
    set s2 [expr {min($xe + 0.1, [ux $ub] + 0.9)}]
    vr m2 $s1 6.6 $s2 [expr {$vi + 0.185}]
    vr m2 $s1 [expr {-$vi - 0.185}] $s2 -6.6
    set xs [expr {$xa - 0.8}]
    vr m1 [expr {$xs - 0.2}] 6.14 [expr {$xe + 0.2}] 6.3
    vstack 1 4 $xs 6.22
    vr m4 [expr {$xs - 0.2}] [expr {$vline - 0.2}] [expr {$xs + 0.2}] 6.4
    vr m4 [expr {$xs - 0.2}] [expr {$vline - 0.2}] [gutter $gate] [expr {$vline + 0.2}]
    vstack 4 5 [gutter $gate] $vline
}

# decoder: one column per gate input, nmos below and pmos above,
# g1 g0 g1 g0 g1 (nand, nand, nor, nor, inverter)

set xd [ux 20]
set yn 2.2
set yp 8.4
set row(g1) 4.2
set row(g0) 4.9
set row(t3) 5.6
set row(t1) 6.3
set row(t2) 7.0
# left and right contact of each column's nmos and pmos
set columns {
    g1 {t3 nand1} {t3 avdd}
    g0 {nand1 vss} {avdd t3}
    g1 {t1 vss} {avdd nor1}
    g0 {vss t1} {nor1 t1}
    g1 {vss t2} {avdd t2}
}
set k 0
set reach [dict create]
foreach {g ncon pcon} $columns {
    set x [expr {$xd + $k * 2.0}]
    place XDN$k sg13_lv_nmos 0 $x [expr {$yn + 0.595}] w 1 l 0.2 nf 1 topc 1 botc 0 viagate 0
    place XDP$k sg13_lv_pmos 0 $x [expr {$yp + 0.905}] w 2 l 0.2 nf 1 topc 0 botc 1 viagate 0
    # gate: nmos pad up to the pmos pad, a jog to the g track
    rect m1 [expr {$x - 0.08}] [expr {$yn + 1.1}] [expr {$x + 0.08}] [expr {$yp - 0.1}]
    rect m1 [expr {$x - 0.08}] [expr {$row($g) - 0.1}] [expr {$x + 1.1}] [expr {$row($g) + 0.1}]
    via1 [expr {$x + 1.0}] $row($g)
    via2 [expr {$x + 1.0}] $row($g)
    rect m2 [expr {$x + 0.9}] [expr {$row($g) - 0.4}] [expr {$x + 1.1}] [expr {$row($g) + 0.4}]
    dict lappend reach $g [expr {$x + 1.0}]
    foreach net $ncon pnet $pcon dx {-0.29 0.29} {
        set xc [expr {$x + $dx}]
        if {$net eq "vss"} {
            rect m2 [expr {$xc - 0.1}] 0.5 [expr {$xc + 0.1}] [expr {$yn + 0.5}]
            via1 $xc 0.6
        } elseif {[info exists row($net)]} {
            set top [expr {$pnet eq $net ? $yp + 1.5 : $row($net) + 0.15}]
            rect m2 [expr {$xc - 0.1}] [expr {$yn + 0.5}] [expr {$xc + 0.1}] $top
            via2 $xc $row($net)
            dict lappend reach $net $xc
        }
        if {$pnet eq "avdd"} {
            rect m2 [expr {$xc - 0.1}] [expr {$yp + 1.5}] [expr {$xc + 0.1}] 11.8
            via1 $xc 11.8
        } elseif {[info exists row($pnet)]} {
            if {$pnet ne $net} {
                rect m2 [expr {$xc - 0.1}] [expr {$row($pnet) - 0.15}] [expr {$xc + 0.1}] [expr {$yp + 1.5}]
                via2 $xc $row($pnet)
                dict lappend reach $pnet $xc
            }
        }
    }
    incr k
}
# nand1 under the nmos row, nor1 over the pmos row; nor1's strap runs 1.6 um
# beside the 1.2 um avdd rail, so it keeps 0.25 um from it (M1.e: 0.22 um)
rect m1 [expr {$xd + 0.29 - 0.1}] [expr {$yn - 0.6}] [expr {$xd + 2.0 - 0.29 + 0.1}] [expr {$yn + 0.3}]
rect m1 [expr {$xd + 4.29 - 0.1}] [expr {$yp + 1.7}] [expr {$xd + 6.0 - 0.29 + 0.1}] [expr {$yp + 2.55}]
# tracks: outputs to the gutter, inputs down to the bottom edge
foreach net {t1 t2 t3} {
    set xs [dict get $reach $net]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$row($net) - 0.15}] [expr {[gutter $net] + 0.3}] [expr {$row($net) + 0.15}]
    stack 3 5 [gutter $net] $row($net)
}
foreach net {g1 g0} xpin [list [expr {$xd - 1.5}] [expr {$xd - 2.5}]] {
    set xs [dict get $reach $net]
    rect m3 [expr {$xpin - 0.15}] [expr {$row($net) - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$row($net) + 0.15}]
    rect m3 [expr {$xpin - 0.15}] 0 [expr {$xpin + 0.15}] $row($net)
    pin $net m3 [expr {$xpin - 0.15}] 0 [expr {$xpin + 0.15}] 0.5
}
# well, taps and rails
rect nwell [expr {$xd - 1.2}] [expr {$yp - 0.5}] [expr {$xd + 9.2}] 12.7
rect nsd [expr {$xd - 0.9}] 11.5 [expr {$xd + 8.9}] 12.1
rect nsc [expr {$xd - 0.8}] 11.72 [expr {$xd + 8.8}] 11.88
rect psd 0.3 0.25 [expr {$Wd - 0.3}] 0.95
rect psc 0.4 0.52 [expr {$Wd - 0.4}] 0.68
rect m1 0 0 $Wd 1.2
rect m1 0 11.2 $Wd 12.4

# gutters and pins

set gt [gutter t1]
foreach net {t1 t2 t3} {
    set x [gutter $net]
    rect m5 [expr {$x - 0.3}] [expr {$row($net) - 0.3}] [expr {$x + 0.3}] [expr {$H - 0.4}]
}
foreach net {inp inn} {
    set x [gutter $net]
    rect m5 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$ym + 2.6}]
    pin $net m5 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
}
set x [gutter vgn]
set d -1
vstack 3 5 $x $vbus
rect m5 [expr {$x - 0.3}] [expr {[yv $vbus] - 0.3}] [expr {$x + 0.3}] $H
pin vgn m5 [expr {$x - 0.3}] [expr {$H - 0.6}] [expr {$x + 0.3}] $H
vstack 3 5 1.0 25.3
rect m5 0.7 [expr {[yv 25.3] - 0.3}] 1.3 $H
pin outp m5 0.7 [expr {$H - 0.6}] 1.3 $H
set d 1
set x [gutter outn]
rect m3 [expr {$x - 0.2}] [yv 25.3] [expr {$x + 0.2}] $H
pin outn m3 [expr {$x - 0.2}] [expr {$H - 0.6}] [expr {$x + 0.2}] $H
rect m3 2.1 [yv $vbus] 2.7 $H
pin vgp m3 2.1 [expr {$H - 0.6}] 2.7 $H
foreach x1 [list 0 [expr {$Wd - 1}]] {
    pin vss m1 $x1 0 [expr {$x1 + 1}] 1.2
    pin avdd m1 $x1 11.2 [expr {$x1 + 1}] 12.4
}

# write

catch {cellname delete (UNNAMED)}
writeall force
gds write $cell
quit -noprompt
