* supply.sp    Gain from a supply ripple to the output
.include $ROOT/spice/fretap.spice

* ------------------------------------------------------------------------------
* Supply through 1 ohm with an AC ripple
* ------------------------------------------------------------------------------
vsup  ripple 0 dc {vdd} ac 1
rsup  ripple vdd 1

* ------------------------------------------------------------------------------
* Amplifier, input terminated, bias tee fed from a clean supply
* ------------------------------------------------------------------------------
* The tee belongs to the user's board, so only the IP's own path from vdd to
* the output is measured.
xdut  in out vdd 0 fretap
rsrc  in 0 50
vtee  clean 0 {vdd}
ltee  clean out 100n
ctee  out load 100p
rload load 0 50

.control
set wr_singlescale
ac dec 50 10meg 16g
let supply_gain = v(load) / v(ripple)
wrdata supply.txt supply_gain
.endc
.end
