* supply_rlc.sp    Series RLC and two tank dividers as the three supply gains
vsup  ripple 0 dc 0 ac 1

* Series RLC with a gain of 2, peak 6.02 dB at 503.3 MHz
lser  ripple a 10n
cser  a b 10p
rser  b 0 50
eamp  series 0 b 0 2

* 10 ohm into 100 ohm, 1 nH and 100 pF, peak -0.83 dB at 503.3 MHz
rsl   ripple tank 10
rtl   tank 0 100
ltl   tank 0 1n
ctl   tank 0 100p

* 10 ohm into 100 ohm, 0.25 nH and 100 pF, peak -0.83 dB at 1006.6 MHz
rsd   ripple die 10
rtd   die 0 100
ltd   die 0 0.25n
ctd   die 0 100p

.control
set num_threads=1
set wr_singlescale
ac dec 50 10meg 16g
let gain_r = v(series) / v(ripple)
let gain_l = v(tank) / v(ripple)
let die_l = v(die) / v(ripple)
wrdata supply_rlc.txt gain_r gain_l die_l
.endc
.end
