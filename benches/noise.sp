* noise.sp    Noise figure of Fretap from 1 to 16 GHz
.include $ROOT/spice/fretap.spice

* KLU returns wrong noise densities, so the sparse solver is used
.options sparse

* ------------------------------------------------------------------------------
* Amplifier, supply and output bias tee
* ------------------------------------------------------------------------------
xdut  in out vdd 0 fretap
vsup  vdd 0 {vdd}
ltee  vdd out 100n
ctee  out load 100p
rload load 0 50 noisy=0

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* Source and load are noiseless, so the input-referred density is the
* amplifier's own and the figure holds at 290 K whatever the corner's temperature
vsrc  src 0 dc 0 ac 1
rsrc  src in 50 noisy=0

.control
* 1 GHz steps from 1 to 16 GHz, so 8 GHz is a sweep point
noise v(load) vsrc lin 16 1e9 16e9
setplot noise1
wrdata amplifier_noise.txt inoise_spectrum

* Shorted source for the noise resistance
alter rsrc resistance = 1e-3
noise v(load) vsrc lin 3 7e9 9e9
setplot noise3
wrdata shorted_noise.txt inoise_spectrum
.endc
.end
