eggdoc offset and mode step at 18 dB
.include ../blocks/eggdoc_analog.spice
.include ../blocks/eggdoc_core.spice

.param vos=0 fast=0

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 {fast*vdd}
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

* source with its input offset
vsp sp 0 {0.35+vos/2}
vsn sn 0 {0.35-vos/2}
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog

* next stage
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
op
let vos_mv = 1000*(v(outp)-v(outn))
print vos_mv

alterparam vos=20m
reset
op
let residual_pos_mv = 1000*(v(outp)-v(outn))
print residual_pos_mv
set slow = "$&residual_pos_mv"
alterparam fast=1
reset
op
let mode_step_mv = $slow - 1000*(v(outp)-v(outn))
print mode_step_mv

alterparam vos=-20m
alterparam fast=0
reset
op
let residual_neg_mv = 1000*(v(outp)-v(outn))
print residual_neg_mv
.endc
.end
