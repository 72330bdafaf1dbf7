eggdoc canceller range at 18 dB: input offset swept until the settled output leaves 10 mV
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
* operating point, which signoff/pending lists as offset_operating_point. Its gmin stepping takes
* itl2 as the limit of each of its steps, so 500 in place of 150 spent minutes failing step by step
option itl2=150

* slow mode, positive offsets up to where the output leaves 10 mV
* the last crossing passes over a lone point that ngspice took from a transient operating point
dc vdiff 0 100m 0.5m
let output = 1000*(v(outp)-v(outn))
meas dc range_pos when output=10 rise=last
set range_pos = "$&range_pos"

* negative offsets
dc vdiff 0 -100m -0.5m
let output = 1000*(v(outp)-v(outn))
meas dc range_neg when output=-10 fall=last
let cancel_range_mv = -1000*range_neg
if $range_pos < -range_neg
  let cancel_range_mv = 1000*$range_pos
end
print cancel_range_mv
.endc
.end
