Hatrex settling bench: regen's bank wells and gain bias after the trim code steps from 7 to 8
.include ../ip/hatrex.spice
.include include/bias_hint.spice

vcc vcc 0 {vdd}

* input idle at a VCO follower's level (vcc - 1 V) behind 50 ohm
vsrc_p src_p 0 {vdd-1}
vsrc_n src_n 0 {vdd-1}
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* trim pins from vdig through 1 kohm, code 7 (0111) to code 8 (1000) with 100 ps edges
.param step_at = 200n
.param edge = 100p
vbit0 pin0 0 pwl(0 {vdig} {step_at} {vdig} {step_at + edge} 0)
vbit1 pin1 0 pwl(0 {vdig} {step_at} {vdig} {step_at + edge} 0)
vbit2 pin2 0 pwl(0 {vdig} {step_at} {vdig} {step_at + edge} 0)
vbit3 pin3 0 pwl(0 0 {step_at} 0 {step_at + edge} {vdig})
rbit0 pin0 trim0 1k
rbit1 pin1 trim1 1k
rbit2 pin2 trim2 1k
rbit3 pin3 trim3 1k

xdut vcc 0 in_p in_n out_p out_n trim0 trim1 trim2 trim3 hatrex
cload_p out_p 0 100f
cload_n out_n 0 100f

* divider hold
* With no input the static dividers run free at tens of GHz, which would hold the time step near 3 ps for the whole
* run. We pull 2 mA from one collector of regen's output amplifier (200 mV across its 100 ohm load), so div2_fast's
* clock stays switched and every divider is static. No bias line carries that current. The hold ramps up after the
* operating point, because at fast_cold and slow_hot ngspice finds none with it (or with the latches preset by
* .nodeset), and a 0.5 mA pulse into each master then sets the latches one way instead of letting them leave the
* balanced point on a long step, which stopped the run with "timestep too small".
ihold xdut.xregen.ao_p 0 pwl(0 0 100p 2m)
iset1 xdut.xdiv1.mas_p 0 pulse(0 0.5m 200p 10p 10p 50p)
iset2 xdut.xdiv2.mas_p 0 pulse(0 0.5m 200p 10p 10p 50p)
iset3 xdut.xdiv3.mas_p 0 pulse(0 0.5m 200p 10p 10p 50p)

* start-up pacing
* The first nanosecond (the hold's ramp, the latch pulses and the bank's first relaxation from the operating point)
* runs on short steps, because this source's edges are breakpoints every 10 ps. Its node carries nothing else.
* Without it the start stopped with "timestep too small" at one corner or another, depending on the first step.
vpace pace 0 pulse(0 1 0 2p 2p 1p 10p 100)
rpace pace 0 1k

.csparam step_time = {step_at}
* the run ends 1 us after the step plus the 0.2 us over which the final values are taken
.csparam stop_time = 1.4e-6
.csparam tail = 0.2e-6
.csparam before = 0.1e-6

.control
save v(xdut.tune0) v(xdut.tune1) v(xdut.tune2) v(xdut.tune3) v(xdut.ngain) v(xdut.tank_ct)

* Steps are capped at 0.2 ns. With 0.5 ns and more the idle regen's RF pair or the bias core stopped the run
* with "timestep too small" at typical. The bank's RF-card varactors (swnqs=5) bound the step by their charge's
* truncation error: with the default chgtol of 1e-14 C it stayed under 0.3 ps at every corner but typical, and with
* 1e-13 C it stayed at 1.2 ps until about 50 ns after the step at slow_cold (159,000 steps, 15 minutes). With
* 1e-12 C it runs at the 0.2 ns cap at all four corners, settle_ns moved by less than 0.02 ns at each of them and
* every line's time by less than 0.01 ns at typical and slow_cold, because the lines settle over 5 to 110 ns, many
* steps long at the cap.
option chgtol=1e-12
tran 0.2n $&stop_time 0 0.2n

let tail_from = stop_time - tail
let before_from = step_time - before
let longest = 0
let drift_mv = 0
foreach line tune0 tune1 tune2 tune3 ngain tank_ct
  meas tran start avg v(xdut.$line) from=$&before_from to=$&step_time
  meas tran final avg v(xdut.$line) from=$&tail_from to=$&stop_time
  meas tran wander pp v(xdut.$line) from=$&before_from to=$&step_time

  * band of 1 % of the line's own step, or 1 mV for a line that moves less than 10 mV
  let moved = abs(final - start)
  let small = moved lt 10m
  let band = small*1m + (1 - small)*0.01*moved

  * The error is lifted above the band up to the step, so every line crosses it at least once after the step. A
  * line still outside its band at the end of the run is lifted everywhere, and its measure fails.
  let error = abs(v(xdut.$line) - final)/band
  let unsettled = error[length(error) - 1] gt 1
  let error = error + 2*(time le step_time) + 1e3*unsettled
  meas tran {$line}_settle when error=1 cross=last

  * A line that never leaves its band crosses within one step of the edge and reads 0 (adding 0 turns -0 into 0).
  let {$line}_ns = ({$line}_settle - step_time)*1e9
  let {$line}_ns = ({$line}_ns gt 0)*{$line}_ns + 0
  let {$line}_step_mv = 1e3*(final - start)
  print {$line}_ns {$line}_step_mv
  let line_ns = {$line}_ns
  if line_ns gt longest
    let longest = line_ns
  end
  if 1e3*wander gt drift_mv
    let drift_mv = 1e3*wander
  end
end

* the largest movement of any line over the 100 ns before the step, which shows that code 7 had settled
print drift_mv

* settle_ns exists only when every line's measure succeeded
let settle_ns = longest + 0*(tune0_ns + tune1_ns + tune2_ns + tune3_ns + ngain_ns + tank_ct_ns)
print settle_ns
.endc
.end
