* supply.sp    Gain from a supply ripple to the output
.include $ROOT/spice/fretap.spice

* ------------------------------------------------------------------------------
* Two amplifiers, one for each supply source
* ------------------------------------------------------------------------------
* Copy r has the bench's 1 ohm source, copy l a bond wire and board of 0.1 ohm
* and 1 nH. Each input is terminated and each output tee is fed from a clean
* supply. The tees of 10 uH and 10 nF sit far below 10 MHz, so the gain at
* 10 MHz is the IP's own and not the tee's.
vsupr  rippler 0 dc {vdd} ac 1
rsupr  rippler vddr 1
xdutr  inr outr vddr 0 fretap
rsrcr  inr 0 50
vteer  cleanr 0 {vdd}
lteer  cleanr outr 10u
cteer  outr loadr 10n
rloadr loadr 0 50

vsupl  ripplel 0 dc {vdd} ac 1
rsupl  ripplel wire 0.1
lsupl  wire vddl 1n
xdutl  inl outl vddl 0 fretap
rsrcl  inl 0 50
vteel  cleanl 0 {vdd}
lteel  cleanl outl 10u
cteel  outl loadl 10n
rloadl loadl 0 50

.control
set wr_singlescale
save v(rippler) v(loadr) v(ripplel) v(loadl) v(vddl)
ac dec 50 10meg 16g
let gain_r = v(loadr) / v(rippler)
let gain_l = v(loadl) / v(ripplel)
let die_l = v(vddl) / v(ripplel)
wrdata supply.txt gain_r gain_l die_l
.endc
.end
