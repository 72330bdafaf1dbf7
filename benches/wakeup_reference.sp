eggdoc settled output with 20 mV input offset at 18 dB, slow canceller, for the wakeup bench
.include ../blocks/eggdoc_analog.spice

vvss vss 0 0
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

.include settled_reference.spice

.control
set wr_singlescale
set wr_vecnames
option itl2=500
save outp2 outn2
dc vdiff2 0 22m 1m
wrdata wakeup_reference.txt v(outp2)-v(outn2)
.endc
.end
