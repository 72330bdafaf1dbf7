eggdoc differential loop opened at the core's inputs, extracted core

.param gain_db=18

* probe drives, each set to 1 for one ac run
* e is the series voltage and j the shunt current of a middlebrook double injection
.param ediff=0 jdiff=0 voff=0

* eggdoc_analog with the probes between the gain bank and vgp, vgn
.include vg_probed_analog.spice

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
* canceller held: with the outer loop open, its own loop would close around the open-loop opamp,
* which never happens in use, and its stability has the fast-mode step row
ven cancel_en 0 0
vfast cancel_fast 0 0
vvcm vcm 0 0.35
vg0 g0 0 {(gain_db==6 || gain_db==18) ? vdd : 0}
vg1 g1 0 {gain_db>=12 ? vdd : 0}

* quiet source at the common mode
vsrc src 0 0.35
xrsp src inp vss rsil w=2u l=13u
xrsn src inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 vg_probed_analog
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
alterparam ediff=1
reset
ac dec 50 0.1 10g
let vloop = v(xdut.vgp)-v(xdut.vgn)
wrdata loop_vg_v.txt vloop
alterparam ediff=0
alterparam jdiff=1
reset
ac dec 50 0.1 10g
let iloop = v.xdut.vprobep#branch-v.xdut.vproben#branch
wrdata loop_vg_i.txt iloop
.endc
.end
