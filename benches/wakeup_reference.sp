eggdoc settled output with an input offset, slow canceller, for the wake-up benches

* input offset and gain code; the sweep runs from zero to 1.1 times the offset, and with opposite=1
* then from zero to the opposite sign. iterations is ngspice's limit for the sweep's first point
.param offset=20m code=3 opposite=0 iterations=100
.csparam sweep_stop={1.1*offset}
.csparam sweep_step={offset/20}
.csparam opposite={opposite}
.csparam iterations={iterations}
.include ../blocks/eggdoc_analog.spice

vvss vss 0 0
vvcm vcm 0 0.35
vg0 g0 0 {(code == 1 || code == 3) ? vdd : 0}
vg1 g1 0 {code >= 2 ? vdd : 0}

* an operating point with the offset already applied can land on an uncancelled solution of the
* integrator (132 mv at ss_cold on the extracted core), so the offset is swept in from zero, each point
* starting from the last, and wakeup_error.py takes the middle three of the five points from 2 mv
* below to 2 mv beyond the offset
vavdd avdd 0 {vdd}
vpd pd 0 0
ven en 0 {vdd}
vfast fast 0 0
vdiff diff 0 0
bsp sp 0 v=0.35+v(diff)/2
bsn sn 0 v=0.35-v(diff)/2
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u
xref avdd vss pd en fast inp inn outp outn vcm g0 g1 eggdoc_analog
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
set wr_singlescale
set wr_vecnames
* the limit also bounds each step of gmin stepping, which at 500 spent minutes failing on the flat macro
option itl2=150
option itl1=$&iterations
save outp outn
dc vdiff 0 $&sweep_stop $&sweep_step
wrdata wakeup_reference.txt v(outp)-v(outn)
if opposite > 0
  let opposite_stop = -sweep_stop
  let opposite_step = -sweep_step
  dc vdiff 0 $&opposite_stop $&opposite_step
  wrdata wakeup_reference_opposite.txt v(outp)-v(outn)
end
.endc
.end
