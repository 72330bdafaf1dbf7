eggdoc settled output, mode step and mode kick with 20 mV input offset at 18 dB
.include ../blocks/eggdoc_analog.spice

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

* slow in the dc sweep, fast in the transient until 3.5 us
vfast fastsrc 0 dc 0 pwl(0 {vdd} 3.5u {vdd} 3.501u 0)

* source with its input offset
* the dc sweep steps vpath along one path through 0, 6, 12, 18 to 22, 14, 6, -2, -10 and -18 to -22 mv,
* so that each point starts from the last. The transient ramps vramp to +20 mv instead.
vpath path 0 0
vramp ramp 0 dc 0 pwl(0 0 0.5u 20m)
bdiff diff 0 v=v(ramp)+pwl(v(path), 0,0, 3,18m, 7,22m, 12,-18m, 16,-22m)
bsp sp 0 v=0.35+v(diff)/2
bsn sn 0 v=0.35-v(diff)/2
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog

* next stage
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

* cancel_fast pin
* mismatch is drawn in netlist order, so these come last and each sample keeps the stage and load
* of the other offset benches
xrfast fastsrc cancel_fast vss rsil w=2u l=13u
xcwfast cancel_fast vss cparasitic c=5f

.control
* more newton steps on each swept point; ngspice still now and then falls back to a transient
* operating point, which signoff/pending lists as offset_operating_point. The limit also bounds each
* step of gmin stepping, and at 500 one sample of the flat macro spent 16 minutes failing at the first
* point, where 150 converges it in 15 s.
option itl2=150 noinit
save outp outn

* slow mode, +20 and -20 mv of input offset
* ngspice now and then lands a swept point on a spurious solution after its stepping fails, so each
* figure is the mean of the middle three of the five points from 18 to 22 mv, which drops one such point.
* the slow operating point and these fallbacks take most of the run's time, so both signs share one
* operating point and the path reaches the figures' points in few steps
dc vpath 0 16 1
let output = 1000*(v(outp)-v(outn))
let near = output[3,7]
let residual_pos_mv = (5*mean(near) - vecmax(near) - vecmin(near))/3
let near = output[12,16]
let residual_neg_mv = (5*mean(near) - vecmax(near) - vecmin(near))/3
print residual_pos_mv residual_neg_mv
set slow = "$&residual_pos_mv"

* fast mode settles at +20 mv, then cancel_fast falls
* the transient starts from a fast operating point at 0 mv, because one with the offset applied can land
* on an uncancelled solution of the integrator. ngspice's default newton limit is enough for this
* operating point, and the larger one only slows its gmin stepping.
option itl2=50
let supply = @vavdd[dc]
alter vfast dc = supply
tran 1n 4.91u 0 10n
let output = 1000*(v(outp)-v(outn))
meas tran fast_mv find output at=3.5u
meas tran fast_early_mv find output at=3u
meas tran kick_mv find output at=4.9u

* mode step from the fast output settled in the transient, kick 1.4 us after the switch
let fast_drift_mv = fast_mv - fast_early_mv
print fast_drift_mv
if abs(fast_drift_mv) < 0.05
  let mode_step_mv = $slow - fast_mv
  let mode_kick_mv = kick_mv - $slow
  print mode_step_mv mode_kick_mv
else
  echo fast mode still settling at the switch
end
.endc
.end
