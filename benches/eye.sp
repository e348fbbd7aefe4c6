* eye.sp    Fretap driven by a 32 Gb/s PRBS7 stream from power-up
.include $ROOT/spice/fretap.spice

* PRBS7 source vbits from src to ground, written by make eye
.include $ROOT/build/eye/prbs7.inc

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply from a real source, 1 us ramp
* ------------------------------------------------------------------------------
vsup  raw 0 pwl(0 0 1u {vdd})
rsup  raw vdd 0.1

* ------------------------------------------------------------------------------
* Amplifier, output bias tee and load
* ------------------------------------------------------------------------------
xdut  in out vdd 0 fretap
ltee  vdd out 100n
ctee  out load 100p
rload load 0 50

* ------------------------------------------------------------------------------
* Stream through 50 ohm, -20 dBm into a matched load
* ------------------------------------------------------------------------------
* The levels of +-44.7 mV open circuit give +-22.4 mV across 50 ohm. The stream
* starts at 3.95 us, once the bias has settled, and a triangle with a corner
* every 2.5 ps from there holds the time step at 12.5 points a bit.
rsrc  src in 50
vtick tick 0 pwl(0 0 2.5p 1 5p 0) r=0 td=3.95u
rtick tick 0 1k

.control
save v(load)
tran 1n 3.98969u 0 10n
wrdata eye.txt v(load)
.endc
.end
