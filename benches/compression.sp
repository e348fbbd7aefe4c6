Fretap output compression at 8 GHz
* ------------------------------------------------------------------------------
* compression.sp    Fretap output compression at 8 GHz
* ------------------------------------------------------------------------------
.include $ROOT/spice/fretap.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply from a real source, 1 us ramp
* ------------------------------------------------------------------------------
vsup  raw 0 pwl(0 0 1u {vdd})
rsup  raw vdd 0.1

* ------------------------------------------------------------------------------
* Amplifier and output bias tee
* ------------------------------------------------------------------------------
xdut  in out vdd 0 fretap
ltee  vdd out 100n
ctee  out load 100p
rload load 0 50

* ------------------------------------------------------------------------------
* Stepped tone at 8 GHz from 4 us
* ------------------------------------------------------------------------------
* vlevel holds the open-circuit amplitude, and the control script raises it by
* 1 dB every 1 ns at pauses of the run
vlevel level 0 dc 0
bsrc  src 0 v = v(level) * (time > 4u ? sin(2 * pi * 8e9 * (time - 4u)) : 0)
rsrc  src in 50

* A triangle with a corner every 2.5 ps from 4 us forces 50 points a period
* there without slowing the power-up
vtick tick 0 pwl(0 0 2.5p 1 5p 0) r=0 td=4u
rtick tick 0 1k

.control
* The core is simulated as extracted, a flat netlist whose inner nets and
* devices take flat names (xref/rsource becomes xref_rsource)
save v(load) v(src)
+ v(xdut.c2_1) v(xdut.c2_2) v(xdut.c2_3)
+ v(xdut.xcore.xcell1_e2) v(xdut.xcore.xcell2_e2) v(xdut.xcore.xcell3_e2)
+ @q.xdut.xcore.xcell1_xq1.qnpn13g2[vbc] @q.xdut.xcore.xcell2_xq1.qnpn13g2[vbc]
+ @q.xdut.xcore.xcell3_xq1.qnpn13g2[vbc]
+ @q.xdut.xcore.xcell1_xq2.qnpn13g2[vbc] @q.xdut.xcore.xcell2_xq2.qnpn13g2[vbc]
+ @q.xdut.xcore.xcell3_xq2.qnpn13g2[vbc]
+ @q.xdut.xcore.xcell1_xq2.qnpn13g2[ib] @q.xdut.xcore.xcell2_xq2.qnpn13g2[ib]
+ @q.xdut.xcore.xcell3_xq2.qnpn13g2[ib]

* Small-signal gain from a first level of 20 mV
alter vlevel dc = 0.02
stop when time > 4.001u
tran 1n 4.03u 0 10n
meas tran load_first pp v(load) from=4.0004u to=4.001u
meas tran src_first  pp v(src)  from=4.0004u to=4.001u
let gain_first = 2 * load_first / src_first

* Levels of -2 dBm uncompressed output and up, in 1 dB steps, until the gain
* has compressed by 3 dB, so the sweep ends about 2 dB past the 1 dB point and
* the collectors are not driven far into breakdown
let level = 0
let compression = 0
while compression < 3
  let vout = sqrt(0.1 * 10 ^ ((level - 2) / 10))
  let drive = 2 * vout / gain_first
  let stop_at = 4.001u + (level + 1) * 1n
  delete all
  alter vlevel dc = $&drive
  stop when time > $&stop_at
  resume
  let from_at = stop_at - 0.6n
  meas tran load_step pp v(load) from=$&from_at to=$&stop_at
  let compression = 20 * log10(gain_first * drive / load_step)
  let level = level + 1
  if level > 24
    break
  end
end
delete all
echo "sweep_levels = $&level"
echo "sweep_compression_db = $&compression"

* Q2 collector-emitter, its base current, and the base-collector voltage
* inside the collector resistance of both stages in each cell
let vce2_1 = v(xdut.c2_1) - v(xdut.xcore.xcell1_e2)
let vce2_2 = v(xdut.c2_2) - v(xdut.xcore.xcell2_e2)
let vce2_3 = v(xdut.c2_3) - v(xdut.xcore.xcell3_e2)
let ib2_1 = 1e6 * @q.xdut.xcore.xcell1_xq2.qnpn13g2[ib]
let ib2_2 = 1e6 * @q.xdut.xcore.xcell2_xq2.qnpn13g2[ib]
let ib2_3 = 1e6 * @q.xdut.xcore.xcell3_xq2.qnpn13g2[ib]
let vbc1_1 = @q.xdut.xcore.xcell1_xq1.qnpn13g2[vbc]
let vbc1_2 = @q.xdut.xcore.xcell2_xq1.qnpn13g2[vbc]
let vbc1_3 = @q.xdut.xcore.xcell3_xq1.qnpn13g2[vbc]
let vbc2_1 = @q.xdut.xcore.xcell1_xq2.qnpn13g2[vbc]
let vbc2_2 = @q.xdut.xcore.xcell2_xq2.qnpn13g2[vbc]
let vbc2_3 = @q.xdut.xcore.xcell3_xq2.qnpn13g2[vbc]
wrdata stepped.txt v(load) v(src) vce2_1 vce2_2 vce2_3 ib2_1 ib2_2 ib2_3
+ vbc1_1 vbc1_2 vbc1_3 vbc2_1 vbc2_2 vbc2_3
.endc
.end
