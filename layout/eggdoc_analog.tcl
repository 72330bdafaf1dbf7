set cell eggdoc_analog
cellname create $cell
load $cell
units microns
drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]
set order {avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1}

# x below is taken from the core's vertical axis, xo to the left edge
set Wm 94.6
set xo $Wm
proc mr {layer x1 y1 x2 y2} { rect $layer [expr {min($x1, $x2) + $::xo}] [expr {min($y1, $y2)}] [expr {max($x1, $x2) + $::xo}] [expr {max($y1, $y2)}] }
proc mstack {bot top x y} { stack $bot $top [expr {$x + $::xo}] $y }
proc mvia3 {x y} { via3 [expr {$x + $::xo}] $y }
proc mpin {name layer x1 y1 x2 y2} { pin $name $layer [expr {$x1 + $::xo}] $y1 [expr {$x2 + $::xo}] $y2 }

# floorplan: bank at the bottom, bias above it, the core on top; supply
# rings around them, vss outside; side gutters between the core and the rings

set ring 3.0                    ;# ring width, Metal5
set xss [expr {$Wm - 0.5 - $ring / 2}]       ;# ring centre lines, |x|
set xdd [expr {$Wm - 1.1 - 1.5 * $ring}]
set yk 8.0                      ;# bank
set yb [expr {$yk + 100.4 + 5.0}]           ;# bias
set yc [expr {$yb + 47.93 + 8.0}]           ;# core
set Hm [expr {$yc + 293.95 + 1.1 + 2 * $ring + 0.6}]
set ydd_bot [expr {0.5 + $ring + 0.6}]
set ydd_top [expr {$Hm - 1.1 - $ring}]

# The sequencer (57 um by 57 um) sits outside this boundary, facing the left
# edge where pd, cancel_en and cancel_fast leave. Nothing is drawn there.
# sequencer: x -59.5 to -2.5, y 137 to 194

getcell eggdoc_gain_bank child 0 0 parent [format %.3fum [expr {$xo - 48.2}]] ${yk}um
getcell eggdoc_bias child 0 0 parent [format %.3fum $xo] ${yb}um
getcell eggdoc_core child 0 0 parent [format %.3fum $xo] ${yc}um
select clear

# rings
foreach x [list $xss $xdd] y1 [list 0.5 $ydd_bot] y2 [list [expr {$Hm - 0.5}] $ydd_top] {
    set h [expr {$ring / 2}]
    mr m5 [expr {-$x - $h}] $y1 [expr {$x + $h}] [expr {$y1 + $ring}]
    mr m5 [expr {-$x - $h}] [expr {$y2 - $ring}] [expr {$x + $h}] $y2
    foreach s {-1 1} {
        mr m5 [expr {$s * $x - $h}] $y1 [expr {$s * $x + $h}] $y2
    }
}

# a rail from a block's edge at |x| = 83.7 (or 48.2) out to a ring: Metal1 or
# Metal2, three stacks a row on the ring
proc feed {metal xedge xring y1 y2} {
    foreach s {-1 1} {
        mr m$metal [expr {$s * $xedge}] $y1 [expr {$s * ($xring + 1.3)}] $y2
        for {set y [expr {$y1 + 0.5}]} {$y < $y2 - 0.45} {set y [expr {$y + 1.0}]} {
            foreach dx {-1.0 0 1.0} {
                mstack $metal 5 [expr {$s * $xring + $dx}] $y
            }
        }
    }
}
feed 1 48.2 $xss $yk [expr {$yk + 1.2}]
feed 1 48.2 $xdd [expr {$yk + 11.2}] [expr {$yk + 12.4}]
feed 1 83.7 $xss $yb [expr {$yb + 1.0}]
feed 1 83.7 $xdd [expr {$yb + 46.93}] [expr {$yb + 47.93}]
feed 2 83.7 $xdd [expr {$yc + 292.15}] [expr {$yc + 293.95}]

# channel under the core: its vss lines down to Metal4 rows out to the
# vss ring; the bias lines straight up; pd, cancel_en, cancel_fast out to
# the sequencer's edge, vcm to the right edge
set yv [expr {$yb + 48.43}]
foreach s {-1 1} {
    mr m3 [expr {$s * 81.2}] $yv [expr {$s * 83.2}] $yc
    mr m4 [expr {$s * 81.2}] $yv [expr {$s * ($xss + 1.5)}] [expr {$yv + 2.0}]
    foreach dx {-0.5 0.5} {
        foreach dy {0.5 1.5} {
            mvia3 [expr {$s * 82.2 + $dx}] [expr {$yv + $dy}]
            mstack 4 5 [expr {$s * $xss + 2 * $dx}] [expr {$yv + $dy}]
        }
    }
}
foreach x {-77.0 -66.0 -58.95 58.95 66.0 78.0} {
    mr m3 [expr {$x - 0.15}] [expr {$yb + 47.5}] [expr {$x + 0.15}] [expr {$yc + 0.3}]
}
set yrow [expr {$yv + 2.8}]
foreach net {pd cancel_en cancel_fast vcm} x {-77.0 -58.4 59.5 77.0} {
    if {$net ne "pd"} {
        mr m3 [expr {$x - 0.15}] [expr {$yrow - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.3}]
    }
    mvia3 $x $yrow
    set xe [expr {$net eq "vcm" ? $Wm : -$Wm}]
    mr m4 $x [expr {$yrow - 0.2}] $xe [expr {$yrow + 0.2}]
    set xp [expr {$xe > 0 ? $Wm - 0.5 : -$Wm}]
    mpin $net m4 $xp [expr {$yrow - 0.2}] [expr {$xp + 0.5}] [expr {$yrow + 0.2}]
    set yrow [expr {$yrow + 0.8}]
}

# gutters: the bank's top pins out to the sides and up to the core's
# inputs and outputs; outp and outn also out to the edges
set ya [expr {$yk + 100.4 + 1.5}]
foreach net {outp vgp outn vgn} xpin {-47.2 -45.8 41.2 45.4} layer {5 3 3 5} xg {-86.5 -85.0 85.0 86.5} \
    dy {0 1.0 0 1.0} ycore {129.0 167.0 129.0 167.6} {
    set y [expr {$ya + $dy}]
    if {$layer == 5} {
        mr m5 [expr {$xpin - 0.3}] [expr {$yk + 100.0}] [expr {$xpin + 0.3}] $y
        mstack 4 5 $xpin $y
    } else {
        mr m3 [expr {$xpin - 0.2}] [expr {$yk + 100.0}] [expr {$xpin + 0.2}] $y
        mvia3 $xpin $y
    }
    mr m4 $xpin [expr {$y - 0.2}] $xg [expr {$y + 0.2}]
    mstack 4 5 $xg $y
    set yt [expr {$yc + $ycore}]
    mr m5 [expr {$xg - 0.3}] $y [expr {$xg + 0.3}] $yt
    mstack 4 5 $xg $yt
    set s [expr {$xg < 0 ? -1 : 1}]
    set xe [expr {[string match out* $net] ? $s * $Wm : $xg}]
    mr m4 [expr {$s * 83.45}] [expr {$yt - 0.2}] $xe [expr {$yt + 0.2}]
    if {[string match out* $net]} {
        set xp [expr {$s > 0 ? $Wm - 0.5 : -$Wm}]
        mpin $net m4 $xp [expr {$yt - 0.2}] [expr {$xp + 0.5}] [expr {$yt + 0.2}]
    }
}

# bottom edge: the bank's inputs and gain code, the supplies
foreach net {inp inn} x {46.4 47.4} {
    mstack 4 5 $x [expr {$yk + 0.3}]
    mr m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$yk + 0.3}]
    mpin $net m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
}
foreach net {g0 g1} x {4.3 5.3} {
    mr m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$yk + 0.3}]
    mpin $net m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
}
mpin vss m5 -20.0 0 -16.0 [expr {0.5 + $ring}]
foreach x {-11.5 -10.5 -9.5} {
    mstack 4 5 $x [expr {$ydd_bot + $ring / 2}]
}
mr m4 -12.0 0 -9.0 [expr {$ydd_bot + $ring}]
mpin avdd m4 -12.0 0 -9.0 0.5

# write

catch {cellname delete (UNNAMED)}
box4 0 0 [expr {2 * $Wm}] $Hm
units internal
property FIXED_BBOX [box values]
units microns
# save alone: writeall would rewrite the blocks' cells, coarser where they need no finer grid
save $cell
gds write $cell
lef write $cell -hide
quit -noprompt
