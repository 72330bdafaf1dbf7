eggdoc settled output and mode step with 20 mV input offset at 18 dB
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

* source with its input offset, swept so that each point starts from the last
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
* more newton steps on each swept point; ngspice still now and then falls back to a transient
* operating point, which signoff/pending lists as offset_operating_point
option itl2=500

* slow mode, +20 and -20 mv of input offset
* ngspice now and then lands a swept point on a spurious solution after its stepping fails, so each
* figure is the mean of the middle three of the five points from 18 to 22 mv, which drops one such point.
* steps of 1 mv fall back less often than steps of 0.5 mv, and take two thirds of the time
dc vdiff 0 22m 1m
let near = 1000*(v(outp)-v(outn))[18,22]
let residual_pos_mv = (5*mean(near) - vecmax(near) - vecmin(near))/3
print residual_pos_mv
set slow = "$&residual_pos_mv"
dc vdiff 0 -22m -1m
let near = 1000*(v(outp)-v(outn))[18,22]
let residual_neg_mv = (5*mean(near) - vecmax(near) - vecmin(near))/3
print residual_neg_mv

* fast mode at the same +20 mV
alterparam fast=1
reset
dc vdiff 0 22m 1m
let near = 1000*(v(outp)-v(outn))[18,22]
let fast_mv = (5*mean(near) - vecmax(near) - vecmin(near))/3
let mode_step_mv = $slow - fast_mv
print mode_step_mv
.endc
.end
