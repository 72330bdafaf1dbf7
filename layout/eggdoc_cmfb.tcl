set cell eggdoc_cmfb
cellname create $cell
load $cell
units microns
drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]
set order {avdd vss pd outp outn vcm cmc ibp}

# floorplan

set W 27.8          ;# half width of the cell
set yn 6.0          ;# centre of the nmos row's diffusion
set yc 15.2         ;# centre of the sense row's diffusion
set yt 25.95        ;# origin of the tail row
set H [expr {$yt + 7.3}]
set xr 20.9         ;# detector centre, |x|
set yr 13.75        ;# resistor centre
set ycap 26.45       ;# capacitor centre

# devices

# XMREF (fingers 0 and 11) and XMTAIL (fingers 1 to 10) share one diffusion:
# contacts 0 and 12 are ibp, the other even ones tail, the odd ones avdd.
place XMTAIL sg13_lv_pmos 0 0 $yt w 10 l 1 nf 12 topc 1 botc 0 viagate 0 conn_gates 1

# Sense pair: 12 units of 6/0.5 at 1.4 um pitch, XMSENSE (S, gate contact on
# top) and XMREFIN (R, gate contact below), common centroid; the left half mirrored.
set pattern {S R R S S R R S S R R S}
set units {}
for {set i 0} {$i < 12} {incr i} {
    set x [expr {($i - 5.5) * 1.4}]
    set o [expr {$i < 6 ? "h" : "0"}]
    if {[lindex $pattern $i] eq "S"} {
        lappend units XMSENSE_$i
        place XMSENSE_$i sg13_lv_pmos $o $x [expr {$yc + 0.095}] w 6 l 0.5 topc 1 botc 0 viagate 0
    } else {
        lappend units XMREFIN_$i
        place XMREFIN_$i sg13_lv_pmos $o $x [expr {$yc - 0.095}] w 6 l 0.5 topc 0 botc 1 viagate 0
    }
}

# nmos row; the two small ones have their gate contacts at y 5.0.
# XMTRIMD (outer drains) and XMTRIM (middle drain) share one diffusion and gate.
place XMTRIM sg13_lv_nmos 0 -0.44 [expr {$yn + 0.095}] w 9 l 0.5 nf 4 topc 1 botc 0 viagate 0 conn_gates 1
place XMPDCMC sg13_lv_nmos 0 2.8 4.375 w 1 l 0.13 topc 1 botc 0 viagate 0
place XMPDINVN sg13_lv_nmos 0 4.2 4.625 w 0.5 l 0.13 topc 1 botc 0 viagate 0

# power-down pmos at the right end of the top row
place XMPDREF sg13_lv_pmos 0 9.9 [expr {$yt + 3.895}] w 1 l 0.13 topc 1 botc 0 viagate 0
place XMPDINVP sg13_lv_pmos h 11.3 [expr {$yt + 1.895}] w 1 l 0.13 topc 1 botc 0 viagate 0

# detectors: 150 um of rppd as 12 straight segments of 12.5 um in series
place XRDETP rppd 0 -$xr $yr w 0.5 l 12.5 nx 12 bar 0
place XRDETN rppd h $xr $yr w 0.5 l 12.5 nx 12 bar 0
place XCDETP cap_cmim 0 -$xr $ycap w 12 l 12
place XCDETN cap_cmim h $xr $ycap w 12 l 12

# wells and taps

# avdd well over the top row, tap strip under the avdd rail
rect nwell -9.1 [expr {$yt - 5.405}] 12.25 [expr {$yt + 6.55}]
rect nsd -8.8 [expr {$yt + 5.75}] 11.95 [expr {$yt + 6.25}]
rect nsc -8.7 [expr {$yt + 5.92}] 11.85 [expr {$yt + 6.08}]
# tail well over the sense row, tap strips at both ends
rect nwell -11.45 [expr {$yc - 3.5}] 11.45 [expr {$yc + 3.5}]
foreach s {-1 1} {
    rect nsd [expr {$s * 10.75}] [expr {$yc - 3.0}] [expr {$s * 11.15}] [expr {$yc + 2.8}]
    rect nsc [expr {$s * 10.87}] [expr {$yc - 2.9}] [expr {$s * 11.03}] [expr {$yc + 2.7}]
    rect m1 [expr {$s * 10.8}] [expr {$yc - 2.9}] [expr {$s * 11.1}] [expr {$yc + 2.7}]
    via1 [expr {$s * 10.95}] $yc
    rect m2 [expr {$s * 10.85}] $yc [expr {$s * 11.05}] [expr {$yc + 4.4}]
}
# substrate tap strip under the vss rail
rect psd -12.0 0.25 12.0 0.95
rect psc -11.9 0.52 11.9 0.68

# rails

rect m1 -$W 0 $W 1.2
rect m2 -$W 0 $W 1.2
rect via1 -11.9 0.5 11.9 0.7
rect m1 -$W [expr {$yt + 5.7}] $W $H
rect m2 -$W [expr {$yt + 5.5}] $W $H
rect via1 -$W [expr {$H - 0.6}] $W [expr {$H - 0.3}]
foreach x1 [list -$W [expr {$W - 1}]] {
    pin avdd m2 $x1 [expr {$yt + 5.5}] [expr {$x1 + 1}] $H
    pin vss m2 $x1 0 [expr {$x1 + 1}] 1.2
}

# tail row

lassign [at XMTAIL D0] x0 y0
lassign [at XMTAIL S1] x1 -
set p [expr {$x1 - $x0}]
for {set k 0} {$k <= 12} {incr k} {
    set x [expr {$x0 + $k * $p}]
    if {$k % 2} {
        # avdd: source up to the rail
        rect m2 [expr {$x - 0.1}] [expr {$y0 + 4.7}] [expr {$x + 0.1}] [expr {$yt + 5.6}]
    } elseif {$k == 0 || $k == 12} {
        # ibp: reference drains join the gate bar in Metal1
        rect m1 [expr {$x - 0.15}] [expr {$y0 + 4.8}] [expr {$x + 0.15}] [expr {$yt + 5.205}]
    } else {
        # tail: drain down to the tail bus
        rect m2 [expr {$x - 0.1}] [expr {$yc + 4.0}] [expr {$x + 0.1}] [expr {$y0 - 4.8}]
    }
}
rect m2 -11.1 [expr {$yc + 3.6}] 11.1 [expr {$yc + 4.4}]

# sense row

foreach u $units {
    lassign [at $u D] xd -
    lassign [at $u S] xs -
    # tail: source up to the tail bus; drains to the vss or cmc strap
    rect m2 [expr {$xs - 0.1}] [expr {$yc + 2.8}] [expr {$xs + 0.1}] [expr {$yc + 3.8}]
    if {[string match XMSENSE* $u]} {
        via2 $xd [expr {$yc + 1.0}]
    } else {
        via2 $xd [expr {$yc - 1.0}]
    }
}
# average over the sense gates (top), vcm under the reference gates (bottom)
rect m1 -14.05 [expr {$yc + 3.14}] 14.05 [expr {$yc + 3.4}]
rect m1 -6.53 [expr {$yc - 3.4}] 6.53 [expr {$yc - 3.14}]
# trim strap over the sense drains, out to the left; cmc strap over the reference drains
set xtrim -8.0
lassign [at XMSENSE_11 D] xs -
rect m3 [expr {$xtrim - 0.15}] [expr {$yc + 0.85}] [expr {$xs + 0.15}] [expr {$yc + 1.15}]
lassign [at XMREFIN_1 D] xa -
lassign [at XMREFIN_10 D] xb -
rect m3 [expr {$xa - 0.15}] [expr {$yc - 1.15}] [expr {$xb + 0.15}] [expr {$yc - 0.85}]

# nmos row

lassign [at XMTRIM D0] xt0 ydd
lassign [at XMTRIM S1] xt1 -
set pt [expr {$xt1 - $xt0}]
set xdd [expr {$xt0 + 2 * $pt}]
set ydg [expr {$yn + 0.095 + 4.625}]
# trim: outer drains to their gates in Metal1, gate line out to the trim riser
foreach k {0 4} dx {0.44 -0.44} {
    set xd [expr {$xt0 + $k * $pt}]
    rect m1 [expr {min($xd - 0.15, $xd + $dx - 0.1)}] [expr {$ydg - 0.37}] [expr {max($xd + 0.15, $xd + $dx + 0.1)}] [expr {$ydg + 0.08}]
}
rect m1 $xtrim [expr {$ydg - 0.08}] [expr {$xt0 + 3.5 * $pt}] [expr {$ydg + 0.08}]
via1 $xtrim $ydg
rect m2 [expr {$xtrim - 0.15}] [expr {$ydg - 0.3}] [expr {$xtrim + 0.15}] [expr {$ydg + 0.3}]
via2 $xtrim $ydg
rect m3 [expr {$xtrim - 0.15}] [expr {$ydg - 0.15}] [expr {$xtrim + 0.15}] [expr {$yc + 1.15}]
# sources down to the rail
foreach k {1 3} {
    set xs [expr {$xt0 + $k * $pt}]
    rect m2 [expr {$xs - 0.1}] 0.6 [expr {$xs + 0.1}] [expr {$ydd - 2.0}]
}
foreach d {XMPDCMC XMPDINVN} {
    lassign [at $d S] xs ys
    rect m2 [expr {$xs - 0.1}] 0.6 [expr {$xs + 0.1}] $ys
}
# cmc: strap, mirror drain, switch drain, down to its pin
lassign [at XMPDCMC D] xcd ycd
via2 $xdd $ycd
via2 $xcd $ycd
rect m3 [expr {$xdd - 0.15}] [expr {$ycd - 0.15}] [expr {$xcd + 0.1}] [expr {$ycd + 0.15}]
rect m3 [expr {$xdd - 0.15}] 0 [expr {$xdd + 0.15}] [expr {$yc - 0.85}]
pin cmc m3 [expr {$xdd - 0.15}] 0 [expr {$xdd + 0.15}] 0.5
# pd: both nmos gates, over to the pd track
rect m1 2.57 4.92 12.9 5.08
# pdb: inverter drain over to the pdb track
lassign [at XMPDINVN D] xid yid
rect m2 [expr {$xid - 0.1}] [expr {$yid - 0.6}] [expr {$xid + 0.1}] [expr {$yid + 0.2}]
via2 $xid $yid
rect m3 [expr {$xid - 0.1}] [expr {$yid - 0.15}] 12.3 [expr {$yid + 0.15}]
# vcm: from the reference gates down to its pin
rect m1 -3.15 [expr {$yc - 3.7}] -2.85 [expr {$yc - 3.3}]
via1 -3.0 [expr {$yc - 3.55}]
rect m2 -3.1 1.75 -2.9 [expr {$yc - 3.55}]
via2 -3.0 1.75
pin vcm m3 -3.15 0 -2.85 1.9

# right channel: pdb 12.2, pd 12.75, ibp 13.3

lassign [at XMPDREF G] xg yg
lassign [at XMPDREF D] xpd ypd
lassign [at XMPDREF S] xps yps
lassign [at XMPDINVP G] xig yig
lassign [at XMPDINVP D] xidp yidp
lassign [at XMPDINVP S] xisp yisp
# pdb track: inverter drains and the clamp's gate
via2 12.2 $yid
rect m2 12.1 [expr {$yid - 0.1}] 12.3 $yg
via1 12.2 $yg
rect m1 $xg [expr {$yg - 0.08}] 12.3 [expr {$yg + 0.08}]
rect m2 [expr {$xidp - 0.1}] [expr {$yidp - 0.1}] 12.3 [expr {$yidp + 0.1}]
# pd track: pin, nmos gates, pmos inverter gate
via2 12.75 1.75
pin pd m3 12.6 0 12.9 1.9
rect m2 12.65 1.75 12.85 $yig
via1 12.75 5.0
via1 12.75 $yig
rect m1 $xig [expr {$yig - 0.08}] 12.85 [expr {$yig + 0.08}]
# avdd: pmos sources up to the rail
foreach xs [list $xps $xisp] ys [list $yps $yisp] {
    rect m2 [expr {$xs - 0.1}] $ys [expr {$xs + 0.1}] [expr {$yt + 5.6}]
}
# ibp: clamp drain to the reference drain, and over to the ibp track
set x12 [expr {$x0 + 12 * $p}]
rect m1 [expr {$x12 - 0.15}] [expr {$ypd - 0.2}] [expr {$xpd + 0.15}] [expr {$ypd + 0.2}]
via2 $x12 $yt
rect m3 [expr {$x12 - 0.1}] [expr {$yt - 0.15}] 13.4 [expr {$yt + 0.15}]
via2 13.3 $yt
rect m2 13.2 1.75 13.4 $yt
via2 13.3 1.75
pin ibp m3 13.15 0 13.45 1.9

# detectors, mirrored about x = 0

foreach s {-1 1} side {P N} out {outp outn} {
    set R XRDET$side
    # series chain in Metal2 over the heads' vias: tops join 0-1, 2-3, ..;
    # bottoms 1-2, 3-4, ..; the ends R2_0 and R2_11 get Metal2 to meet M2.d
    for {set i 0} {$i < 11} {incr i} {
        set t [expr {$i % 2 ? "R2" : "R1"}]
        lassign [at $R ${t}_$i] xa ya
        lassign [at $R ${t}_[expr {$i + 1}]] xb -
        set dy [expr {$i % 2 ? 0.04 : -0.04}]
        rect m2 [expr {min($xa, $xb) - 0.18}] [expr {$ya + $dy - 0.185}] [expr {max($xa, $xb) + 0.18}] [expr {$ya + $dy + 0.185}]
    }
    lassign [at $R R2_0] xo yo
    lassign [at $R R2_11] xi yi
    foreach x [list $xo $xi] {
        rect m2 [expr {$x - 0.18}] [expr {$yo - 0.145}] [expr {$x + 0.18}] [expr {$yo + 0.45}]
    }
    # average: inner end, over to the channel track, up to the sense gates
    # and to the capacitor's bottom plate
    set xt [expr {$s * 13.9}]
    via2 $xi $yi
    rect m3 [expr {min($xi, $xt) - 0.15}] [expr {$yi - 0.15}] [expr {max($xi, $xt) + 0.15}] [expr {$yi + 0.15}]
    rect m3 [expr {$xt - 0.15}] $yi [expr {$xt + 0.15}] [expr {$ycap - 6.2}]
    stack 1 3 $xt [expr {$yc + 3.27}]
    stack 3 5 $xt [expr {$ycap - 6.2}]
    rect m5 [expr {$s * 13.6}] [expr {$ycap - 6.6}] [expr {$s * 14.5}] [expr {$ycap - 5.8}]
    # outp / outn: outer end, down to the pin, up to the top plate
    set xl [expr {$s * ($xr + 4.9)}]
    via2 $xo $yo
    rect m3 [expr {min($xo, $xl) - 0.15}] 0 [expr {max($xo, $xl) + 0.15}] [expr {$ycap - 7.41}]
    pin $out m3 [expr {min($xo, $xl) - 0.15}] 0 [expr {max($xo, $xl) + 0.15}] 0.5
    stack 3 6 $xl [expr {$ycap - 7.41}]
    rect m6 [expr {$xl - 0.82}] [expr {$ycap - 8.23}] [expr {$xl + 0.82}] [expr {$ycap - 5.1}]
}

# write

catch {cellname delete (UNNAMED)}
writeall force
gds write $cell
quit -noprompt
