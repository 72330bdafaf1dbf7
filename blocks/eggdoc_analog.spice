* the stage's three drawn blocks; sign-off and LVS read this file alone
.include eggdoc_bias.spice
.include eggdoc_core.spice
.include eggdoc_gain_bank.spice

.subckt eggdoc_analog avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1
xbias avdd vss pd ibp_op ibn_op ibp_cm ibp_inj ibp_can eggdoc_bias
xcore avdd vss pd cancel_en cancel_fast vgp vgn outp outn vcm ibp_op ibn_op ibp_cm ibp_inj ibp_can eggdoc_core
xbank avdd vss inp inn vgp vgn outp outn g0 g1 eggdoc_gain_bank
.ends eggdoc_analog
