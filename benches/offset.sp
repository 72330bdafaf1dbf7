eggdoc output offset at 18 dB, canceller settled in slow mode
.include ../blocks/eggdoc_analog.spice

.param fast=0

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 {fast*vdd}
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

* source, swept in the offset_sweep bench
vdiff diff 0 0
bsp sp 0 v=0.35+v(diff)/2
bsn sn 0 v=0.35-v(diff)/2
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog

* next stage
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
* ngspice's gmin and source stepping take itl2 as their iteration limit, so a larger one keeps the
* operating point from falling back to a transient one that stops before the slow integrator settles
option itl2=500
op
let vos_mv = 1000*(v(outp)-v(outn))
print vos_mv
.endc
.end
