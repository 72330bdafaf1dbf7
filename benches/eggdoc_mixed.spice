* eggdoc with the sequencer's logic view (its gates in icarus), for the stage's long transients
.subckt eggdoc_mixed avdd dvdd vss pd clk inp inn outp outn vcm g0 g1
xanalog avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog
xsequencer clk pd cancel_en cancel_fast dvdd vss eggdoc_sequencer_logic

* estimated wire loads
xcwen cancel_en vss cparasitic c=5f
xcwfast cancel_fast vss cparasitic c=5f
.ends eggdoc_mixed
