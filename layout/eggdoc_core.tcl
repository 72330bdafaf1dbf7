# eggdoc_core: the opamp, the CMFB above it and the canceller below it,
# centred on one vertical axis, joined in channels between the blocks.
# Wiring: Metal3 runs vertically, Metal4 horizontally, Metal2 only where a
# block's rail is extended to the supply lines.
set cell eggdoc_core
cellname create $cell
load $cell
units microns
drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]
set order {avdd vss pd cancel_en cancel_fast vgp vgn outp outn vcm ibp_op ibn_op ibp_cm ibp_inj ibp_can}

# floorplan (block origins are at the middle of their bottom edge)

set W 83.7                      ;# half width of the core
set yC 3.2                      ;# canceller, over the bottom channel
set yO [expr {$yC + 122.7 + 7.0}]  ;# opamp, over channel 1
set yF [expr {$yO + 120.8 + 7.0}]  ;# CMFB, over channel 2
set H [expr {$yF + 33.25}]

getcell eggdoc_canceller child 0 0 parent 0um ${yC}um
getcell eggdoc_opamp child 0 0 parent 0um ${yO}um
getcell eggdoc_cmfb child 0 0 parent 0um ${yF}um
select clear

# lines outside the blocks, x centre; supplies 2 um wide on both sides
set xpd -77.0                   ;# pd: canceller, opamp and CMFB
set xvcm 77.0                   ;# vcm: canceller and CMFB
set xibcm 78.0                  ;# CMFB bias
set xibn -66.0                  ;# opamp biases, beside the canceller
set xibp 66.0
set xdd 79.7                    ;# avdd, |x|
set xss 82.2                    ;# vss, |x|

# a vertical Metal3 line and a horizontal Metal4 row
proc vline {x y1 y2 {w 0.3}} { rect m3 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc hrow {x1 x2 y {w 0.4}} { rect m4 [expr {min($x1,$x2) - 0.15}] [expr {$y - $w/2}] [expr {max($x1,$x2) + 0.15}] [expr {$y + $w/2}] }
# a Metal3 stub from a block pin at (x, ypin) to row y, joined there by a Metal4 row
proc tap {x ypin y {w 0.3}} {
    vline $x [expr {min($ypin,$y) - 0.15}] [expr {max($ypin,$y) + 0.15}] $w
    via3 $x $y
}
# a block's Metal2 rail, from its end at x1 to the supply line at x2, via2s there
proc rail {x1 x2 y1 y2} {
    rect m2 [expr {min($x1,$x2 - 0.6)}] $y1 [expr {max($x1,$x2 + 0.6)}] $y2
    for {set y [expr {$y1 + 0.3}]} {$y < $y2 - 0.25} {set y [expr {$y + 0.45}]} {
        via2 [expr {$x2 - 0.45}] $y
        via2 [expr {$x2 + 0.45}] $y
    }
}

# supply lines
set ytopdd [expr {$H - 1.8}]
foreach s {-1 1} {
    vline [expr {$s * $xdd}] [expr {$yC + 122.7}] $H 2.0
    vline [expr {$s * $xss}] 0 [expr {$yF + 1.2}] 2.0
}

# bottom channel: canceller pd and vcm out to their lines, vss to the supply lines
set yc [expr {$yC + 0.25}]      ;# canceller bottom pins
foreach {name x} {cancel_en -58.4 ibp_can -58.95 ibp_inj 58.95 cancel_fast 59.5} {
    pin $name m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$yc + 0.25}]
}
tap -60.6 $yc 2.4
hrow -60.6 $xpd 2.4
via3 $xpd 2.4
tap 60.05 $yc 2.4
hrow 60.05 $xvcm 2.4
via3 $xvcm 2.4
foreach s {-1 1} {
    tap [expr {$s * 54.55}] $yc 1.0
    hrow [expr {$s * 54.55}] [expr {$s * ($xss + 0.45)}] 1.0 1.0
    via3 [expr {$s * $xss - 0.4}] 1.0
    via3 [expr {$s * $xss + 0.4}] 1.0
}

# channel 1: canceller top to opamp bottom
set yct [expr {$yC + 122.4}]    ;# canceller top pins
set yob [expr {$yO + 0.25}]     ;# opamp bottom pins
set r_dd [expr {$yC + 123.6}]
set r_x [expr {$yC + 124.8}]
set r_out [expr {$yC + 125.8}]
set r_pd [expr {$yC + 126.8}]
set r_ibn [expr {$yC + 127.8}]
foreach s {-1 1} {
    # avdd of the canceller
    tap [expr {$s * 61.15}] $yct $r_dd
    hrow [expr {$s * 61.15}] [expr {$s * ($xdd + 0.45)}] $r_dd 1.0
    via3 [expr {$s * $xdd - 0.4}] $r_dd
    via3 [expr {$s * $xdd + 0.4}] $r_dd
    # fold nodes and outputs, mirrored
    tap [expr {$s * 56.2}] $yct $r_x
    tap [expr {$s * 29.5}] $yob $r_x
    hrow [expr {$s * 56.2}] [expr {$s * 29.5}] $r_x
    tap [expr {$s * 55.65}] $yct $r_out
    tap [expr {$s * 41.0}] $yob $r_out
    hrow [expr {$s * ($W - 0.15)}] [expr {$s * 41.0}] $r_out
    # opamp vss rail out to the supply lines
    rail [expr {$s * 75.0}] [expr {$s * $xss}] $yO [expr {$yO + 1.2}]
}
pin outp m4 [expr {-$W}] [expr {$r_out - 0.2}] [expr {-$W + 0.5}] [expr {$r_out + 0.2}]
pin outn m4 [expr {$W - 0.5}] [expr {$r_out - 0.2}] $W [expr {$r_out + 0.2}]
tap -42.8 $yob $r_pd
hrow $xpd -42.8 $r_pd
via3 $xpd $r_pd
# ibp one row further from outn, a vss row between them
tap 42.8 $yob $r_ibn
hrow 42.8 $xibp $r_ibn
via3 $xibp $r_ibn
hrow 41.0 [expr {$xss + 0.45}] $r_pd
via3 [expr {$xss - 0.4}] $r_pd
via3 [expr {$xss + 0.4}] $r_pd
tap -0.69 $yob $r_ibn
hrow $xibn -0.69 $r_ibn
via3 $xibn $r_ibn
vline $xibn 0 [expr {$r_ibn + 0.15}]
vline $xibp 0 [expr {$r_ibn + 0.15}]
pin ibn_op m3 [expr {$xibn - 0.15}] 0 [expr {$xibn + 0.15}] 0.5
pin ibp_op m3 [expr {$xibp - 0.15}] 0 [expr {$xibp + 0.15}] 0.5

# opamp inputs out to the core's sides
set yvgp [expr {$yO + 34.1}]
set yvgn [expr {$yO + 34.7}]
via3 -75.75 $yvgp
hrow -75.75 [expr {-$W + 0.15}] $yvgp
pin vgp m4 [expr {-$W}] [expr {$yvgp - 0.2}] [expr {-$W + 0.5}] [expr {$yvgp + 0.2}]
via3 75.75 $yvgn
hrow 75.75 [expr {$W - 0.15}] $yvgn
pin vgn m4 [expr {$W - 0.5}] [expr {$yvgn - 0.2}] $W [expr {$yvgn + 0.2}]

# channel 2: opamp top to CMFB bottom
set yot [expr {$yO + 120.55}]   ;# opamp top pins
set yfb [expr {$yF + 0.25}]     ;# CMFB bottom pins
set r_o2 [expr {$yO + 121.7}]
set r_cmc [expr {$yO + 122.7}]
set r_pd2 [expr {$yO + 123.7}]
set r_vcm [expr {$yO + 124.7}]
set r_ibcm [expr {$yO + 125.7}]
foreach s {-1 1} {
    tap [expr {$s * 41.0}] $yot $r_o2
    tap [expr {$s * 26.045}] $yfb $r_o2 0.79
    hrow [expr {$s * 41.0}] [expr {$s * 26.045}] $r_o2
    # opamp avdd rail and CMFB vss rail out to the supply lines
    rail [expr {$s * 75.0}] [expr {$s * $xdd}] [expr {$yO + 119.5}] [expr {$yO + 120.8}]
    rail [expr {$s * 27.0}] [expr {$s * $xss}] $yF [expr {$yF + 1.2}]
    # CMFB avdd rail out to the core's sides
    rail [expr {$s * 27.0}] [expr {$s * $xdd}] [expr {$H - 1.8}] $H
    rect m2 [expr {min($s * $xdd, $s * $W)}] [expr {$H - 1.8}] [expr {max($s * $xdd, $s * $W)}] $H
}
tap -41.7 $yot $r_cmc
tap -0.44 $yfb $r_cmc
hrow -41.7 -0.44 $r_cmc
tap 12.75 $yfb $r_pd2
hrow $xpd 12.75 $r_pd2
via3 $xpd $r_pd2
tap -3.0 $yfb $r_vcm
hrow -3.0 $xvcm $r_vcm
via3 $xvcm $r_vcm
tap 13.3 $yfb $r_ibcm
hrow 13.3 $xibcm $r_ibcm
via3 $xibcm $r_ibcm

vline $xpd 0 [expr {$r_pd2 + 0.15}] 0.4
vline $xvcm 0 [expr {$r_vcm + 0.15}] 0.4
vline $xibcm 0 [expr {$r_ibcm + 0.15}]
pin pd m3 [expr {$xpd - 0.2}] 0 [expr {$xpd + 0.2}] 0.5
pin vcm m3 [expr {$xvcm - 0.2}] 0 [expr {$xvcm + 0.2}] 0.5
pin ibp_cm m3 [expr {$xibcm - 0.15}] 0 [expr {$xibcm + 0.15}] 0.5
pin vss m3 [expr {-$xss - 1.0}] 0 [expr {-$xss + 1.0}] 0.5
pin avdd m2 [expr {-$W}] [expr {$H - 1.8}] [expr {-$W + 1.0}] $H

# write

catch {cellname delete (UNNAMED)}
save $cell
gds write $cell
quit -noprompt
