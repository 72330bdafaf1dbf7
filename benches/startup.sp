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
save v(avdd) v(pd)
save @n.xdut.xbias.xop.nsg13_lv_nmos[ids] @n.xdut.xbias.xibn.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xcm.nsg13_lv_nmos[ids] @n.xdut.xbias.xinj.nsg13_lv_nmos[ids]
save @n.xdut.xbias.xcan.nsg13_lv_nmos[ids]
save v(xdut.xcore.xp) v(xdut.xcore.cmc)
tran 1n 15u 0 5n

* bias outputs, and two nets of the core's top level, the fold node and the opamp's common-mode control:
* the core is drawn, and its extraction renumbers devices and renames the nets of its blocks
let iop = abs(@n.xdut.xbias.xop.nsg13_lv_nmos[ids])
let ibn = abs(@n.xdut.xbias.xibn.nsg13_lv_pmos[ids])
let icm = abs(@n.xdut.xbias.xcm.nsg13_lv_nmos[ids])
let iinj = abs(@n.xdut.xbias.xinj.nsg13_lv_nmos[ids])
let ican = abs(@n.xdut.xbias.xcan.nsg13_lv_nmos[ids])
let vxp = v(xdut.xcore.xp)
let vcmc = v(xdut.xcore.cmc)

* settle.py finds the start-up time in this file
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(avdd) v(pd) iop ibn icm iinj ican vxp vcmc
.endc
.end
