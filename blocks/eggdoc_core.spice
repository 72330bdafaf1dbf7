* the core's three drawn blocks; sign-off and LVS read this file alone
.include eggdoc_opamp.spice
.include eggdoc_cmfb.spice
.include eggdoc_canceller.spice

.subckt eggdoc_core avdd vss pd cancel_en cancel_fast vgp vgn outp outn vcm ibp_op ibn_op ibp_cm ibp_inj ibp_can
xopamp avdd vss pd vgp vgn outp outn xp xn cmc ibp_op ibn_op eggdoc_opamp
xcmfb avdd vss pd outp outn vcm cmc ibp_cm eggdoc_cmfb
xcanceller avdd vss pd cancel_en cancel_fast outp outn xp xn vcm ibp_inj ibp_can eggdoc_canceller
.ends eggdoc_core
