.subckt eggdoc_analog avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1
xbias avdd vss pd ibp_op ibn_op ibp_cm ibp_inj ibp_can eggdoc_bias
xcore avdd vss pd cancel_en cancel_fast vgp vgn outp outn vcm ibp_op ibn_op ibp_cm ibp_inj ibp_can eggdoc_core
xbank avdd vss inp inn vgp vgn outp outn g0 g1 eggdoc_gain_bank

* estimated wire loads, bias lines run across the core
xcwibpop ibp_op vss cparasitic c=20f
xcwibnop ibn_op vss cparasitic c=20f
xcwibpcm ibp_cm vss cparasitic c=20f
xcwibpinj ibp_inj vss cparasitic c=20f
xcwibpcan ibp_can vss cparasitic c=20f
xcwvgp vgp vss cparasitic c=10f
xcwvgn vgn vss cparasitic c=10f
.ends eggdoc_analog
