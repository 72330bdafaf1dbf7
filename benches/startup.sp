eggdoc bias start-up from a supply ramp and from power-down
.include ../blocks/eggdoc_analog.spice

* supply ramps by 0.4 us, pd is high from 6 us to 9 us
vavdd avdd 0 pwl(0 0 0.4u {vdd})
vvss vss 0 0
vpd pdsrc 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0)
xrpd pdsrc pd vss rsil w=2u l=13u
vvcm vcm 0 0.35
vg0 g0 0 0
vg1 g1 0 0

* canceller off and in fast mode, as the sequencer leaves it after power-down
ven cancel_en 0 0
vfast cancel_fast 0 pwl(0 0 0.4u {vdd})

vsrc src 0 0.35
xrsp src inp vss rsil w=2u l=13u
xrsn src inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
save v(avdd) v(pd) v(vss)
save v(xdut.ibp_op) v(xdut.ibn_op) v(xdut.ibp_cm) v(xdut.ibp_inj) v(xdut.ibp_can)
tran 1n 15u 0 5n

* gate-source voltages of the five bias lines at the core's mirrors. The analog macro is drawn and flat,
* so its bias currents cannot be probed; a line within 1 mV of its final value holds its mirror's
* current within 5%, since gm/Id never exceeds q/kT (46/V at -20 C).
let gate_ibp_op = v(avdd) - v(xdut.ibp_op)
let gate_ibn_op = v(xdut.ibn_op) - v(vss)
let gate_ibp_cm = v(avdd) - v(xdut.ibp_cm)
let gate_ibp_inj = v(avdd) - v(xdut.ibp_inj)
let gate_ibp_can = v(avdd) - v(xdut.ibp_can)

* settle.py finds the start-up time in this file
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(avdd) v(pd) gate_ibp_op gate_ibn_op gate_ibp_cm gate_ibp_inj gate_ibp_can
.endc
.end
