* eggdoc_analog with sources between the gain bank and the core's inputs vgp and vgn, which the core's
* own extraction keeps and the macro's flat extraction does not. The bias and the gain bank stay on the
* schematic here, so their lines carry estimated wire loads. The deck that includes it sets the parameters:
*   voff   dc voltage in series with vgp, an input offset of the core
*   ediff  ac series voltage, differential (the e of a middlebrook double injection)
*   jdiff  ac shunt current, differential (the j of a middlebrook double injection)
.subckt vg_probed_analog avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1
xbias avdd vss pd ibp_op ibn_op ibp_cm ibp_inj ibp_can eggdoc_bias
xcore avdd vss pd cancel_en cancel_fast vgp vgn outp outn vcm ibp_op ibn_op ibp_cm ibp_inj ibp_can eggdoc_core
xbank avdd vss inp inn bankp bankn outp outn g0 g1 eggdoc_gain_bank
vprobep bankp vgp dc {voff} ac {ediff/2}
vproben bankn vgn dc 0 ac {-ediff/2}
iprobep 0 vgp dc 0 ac {jdiff/2}
iproben 0 vgn dc 0 ac {-jdiff/2}
xcwibpop ibp_op vss cparasitic c=20f
xcwibnop ibn_op vss cparasitic c=20f
xcwibpcm ibp_cm vss cparasitic c=20f
xcwibpinj ibp_inj vss cparasitic c=20f
xcwibpcan ibp_can vss cparasitic c=20f
xcwvgp vgp vss cparasitic c=10f
xcwvgn vgn vss cparasitic c=10f
.ends vg_probed_analog
