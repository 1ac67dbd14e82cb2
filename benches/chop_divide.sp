* aroref_chop routed netlist divides its clock at tt

* kit models and cells, and the netlist, as written by the flow bench
.include build/flow/chop_header.spice
.include build/aroref_chop.spice

.param supply = 1.8
.param period = 250n
.temp 27

vddl vddl 0 {supply}
vss vss 0 0

* oscillator and pins through a source impedance, with real edges
vclock clock_source 0 pulse(0 {supply} 0 5n 5n {0.4 * period - 5n} {period})
rclock clock_source clock 1k
vchop chop_source 0 {supply}
rchop chop_source chop 1k
vreset reset_source 0 pwl(0 0 0.53u 0 0.54u {supply})
rreset reset_source reset_n 1k

xchop clock chop reset_n chop_clock chop_enable vddl vss aroref_chop

* switch driver input
cchop_clock chop_clock 0 5f
cchop_enable chop_enable 0 5f

.control
set num_threads=1
* a time step of 0.5 ns let the divider's first capture slip to the falling clock edge
tran 0.1n 4u
meas tran reset_rise when v(reset_n)=0.9 rise=1
meas tran clock_rise_1 when v(clock)=0.9 rise=5
meas tran clock_rise_2 when v(clock)=0.9 rise=15
meas tran enable_rise when v(chop_enable)=0.9 rise=1
meas tran chop_rise_1 when v(chop_clock)=0.9 rise=1
meas tran chop_fall_1 when v(chop_clock)=0.9 fall=1
meas tran chop_rise_2 when v(chop_clock)=0.9 rise=5
meas tran held_clock max v(chop_clock) from=0 to=0.53u
meas tran held_enable max v(chop_enable) from=0 to=0.53u
meas tran enable_end find v(chop_enable) at=4u
let clock_period = (clock_rise_2 - clock_rise_1) / 10
let chop_period = (chop_rise_2 - chop_rise_1) / 4
let chop_high = chop_fall_1 - chop_rise_1
let latency = enable_rise - reset_rise
let first_delay = chop_rise_1 - enable_rise
echo "divider: clock_period = $&clock_period chop_period = $&chop_period chop_high = $&chop_high"
echo "divider: latency = $&latency first_delay = $&first_delay"
echo "divider: held_clock = $&held_clock held_enable = $&held_enable enable_end = $&enable_end"
.endc
.end
