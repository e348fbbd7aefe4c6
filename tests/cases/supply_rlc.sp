* supply_rlc.sp    Series RLC with a gain of 2, peak 6.02 dB at 503.3 MHz
vsup  ripple 0 dc 0 ac 1
lser  ripple a 10n
cser  a b 10p
rser  b 0 50
eamp  load 0 b 0 2
.control
set num_threads=1
set wr_singlescale
ac dec 50 10meg 16g
let supply_gain = v(load) / v(ripple)
wrdata supply_rlc.txt supply_gain
.endc
.end
