* supply_diff.sp    Gain from a supply ripple to the differential output
.include $ROOT/spice/fretap_diff.spice

* ------------------------------------------------------------------------------
* Two amplifiers, one for each supply source
* ------------------------------------------------------------------------------
* As the single-ended supply bench: copy r has a 1 ohm source, copy l a bond
* wire and board of 0.1 ohm and 1 nH. Each input is terminated and each output
* tee is fed from a clean supply, far below 10 MHz.
vsupr   rippler 0 dc {vdd} ac 1
rsupr   rippler vddr 1
xdutr   inpr innr outpr outnr vddr 0 fretap_diff
rsrcpr  inpr 0 50
rsrcnr  innr 0 50
vteer   cleanr 0 {vdd}
lteepr  cleanr outpr 10u
cteepr  outpr loadpr 10n
rloadpr loadpr 0 50
lteenr  cleanr outnr 10u
cteenr  outnr loadnr 10n
rloadnr loadnr 0 50

vsupl   ripplel 0 dc {vdd} ac 1
rsupl   ripplel wire 0.1
lsupl   wire vddl 1n
xdutl   inpl innl outpl outnl vddl 0 fretap_diff
rsrcpl  inpl 0 50
rsrcnl  innl 0 50
vteel   cleanl 0 {vdd}
lteepl  cleanl outpl 10u
cteepl  outpl loadpl 10n
rloadpl loadpl 0 50
lteenl  cleanl outnl 10u
cteenl  outnl loadnl 10n
rloadnl loadnl 0 50

.control
set wr_singlescale
save v(rippler) v(loadpr) v(loadnr) v(ripplel) v(loadpl) v(loadnl)
ac dec 50 10meg 16g
let diff_r = (v(loadpr) - v(loadnr)) / v(rippler)
let diff_l = (v(loadpl) - v(loadnl)) / v(ripplel)
let common_r = (v(loadpr) + v(loadnr)) / 2 / v(rippler)
let common_l = (v(loadpl) + v(loadnl)) / 2 / v(ripplel)
wrdata supply_diff.txt diff_r diff_l common_r common_l
.endc
.end
