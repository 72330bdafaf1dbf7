eggdoc sequencer alone from power-down with a 20 MHz clock

* the kit's cells can stall gear with "timestep too small" at a clock edge, which 1 ff on every
* node and a gmin of 1e-11 make rarer
.option gmin=1e-11 cshunt=1e-15
* trtol=1, the value ngspice sets by itself in a deck with xspice devices, let this bench run
* through at ff_cold, where it stopped at 1.78 us
.option trtol=1

* threshold of the measures
vhalf half 0 {dvdd/2}

* supply ramps with pd high, pd falls at 1 us, clock and pd timed as in the wakeup bench
vdvdd dvdd 0 pwl(0 0 0.4u {dvdd})
vvss vss 0 0
vpd pdsrc 0 pwl(0 0 0.4u {dvdd} 1u {dvdd} 1.001u 0)
xrpd pdsrc pd vss rsil w=2u l=13u
xcwpd pd vss cparasitic c=100f
vclk clksrc 0 pulse(0 {dvdd} 0.5u 1n 1n 24n 50n)
xrclk clksrc clk vss rsil w=2u l=13u
xcwclk clk vss cparasitic c=100f

xdut clk pd cancel_en cancel_fast dvdd vss eggdoc_sequencer
xcwen cancel_en vss cparasitic c=5f
xcwfast cancel_fast vss cparasitic c=5f

.control
save pd clk cancel_en cancel_fast dvdd
tran 1n 6.5u 0 5n

let half = @vhalf[dc]
set half = "$&half"
meas tran t_pd when v(pd)=$half fall=1
meas tran t_en when v(cancel_en)=$half rise=1
meas tran t_fast when v(cancel_fast)=$half fall=1

* clock periods from the release of pd, and between the two outputs
let enable_cycles = (t_en - t_pd)/50n
let slow_cycles = (t_fast - t_en)/50n
print enable_cycles slow_cycles

* levels at the end, as fractions of dvdd
meas tran en_end find v(cancel_en) at=6.5u
meas tran fast_end find v(cancel_fast) at=6.5u
let enable_level = en_end/$half/2
let fast_level = fast_end/$half/2
print enable_level fast_level
.endc
.end
