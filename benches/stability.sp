Hatrex no-input bench: regen after the kick with no input, at the code of highest loop gain
.param fin=79e9 ain=0
.include include/macro.spice

* code of highest peak loop gain on the extracted regen, from the trim bench's loop measurement: code 0 at typical,
* slow_cold and slow_hot, and code 3 at fast_cold, where codes 0 to 5 lie within 0.3 % of each other
.csparam idle_code = {corner_index == 3 ? 3 : 0}

.control
let code_value = idle_code
alterparam code = $&code_value
reset
tran 0.5p 3n

* regen's own loop output, and its output pins, where the first divider's free-running clock pair kicks back
let idle_d = v(xdut.xregen.fb_p) - v(xdut.xregen.fb_n)
meas tran idle pp idle_d from=2.5n to=3n
let idle_swing_mvpp = 1000*idle
print idle_swing_mvpp
let pins_d = v(xdut.clk1_p) - v(xdut.clk1_n)
meas tran pins pp pins_d from=2.5n to=3n
let pin_swing_mvpp = 1000*pins
print pin_swing_mvpp
.endc
