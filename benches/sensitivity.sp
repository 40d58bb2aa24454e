Hatrex sensitivity bench: least input at 79 GHz that divides by 16, trimmed code
.param fin=79e9 ain=0.4
.include include/macro.spice

.control
set wr_singlescale
set wr_vecnames

* bisection on regen's envelope, 0 to 500 mVpp in six steps
set low = 0
set high = 0.5
let end = 2.5e-9
let early_from = end - envelope_span - envelope_window
let early_to = end - envelope_span
let late_from = end - envelope_window
repeat 6
  let middle = ($low + $high)/2
  alterparam ain = $&middle
  reset
  tran 0.5p $&end
  let early = 0
  let late = 0
  let tank_d = v(xdut.tank_p) - v(xdut.tank_n)
  meas tran early pp tank_d from=$&early_from to=$&early_to
  meas tran late pp tank_d from=$&late_from to=$&end
  if ((late >= envelope_hold*early) & (late >= envelope_floor)) | (late >= envelope_grow*early)
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  echo step $low $high
  destroy all
end

* one long run at the result, counted by the post script. It starts at 400 mVpp so that the count does not wait
* for the slow growth from the kick near threshold, and the extra drive has died away by 3 ns. The envelope rule
* can pass an input where regen settles at a tank too small for div2_fast to count (33 mVpp at 172 mVpp,
* slow_cold, extracted regen), so while four output periods after 4.8 ns do not count 16 input periods each, the
* input rises by one bisection step (7.8 mVpp), up to four times. The post script counts the last run again and
* judges it.
set tries = 0
repeat 5
  let boost_value = 0.4 - $high
  if boost_value < 0
    let boost_value = 0
  end
  alterparam boost = $&boost_value
  alterparam ain = $high
  reset
  tran 0.5p 6n
  let tank_d = v(xdut.tank_p) - v(xdut.tank_n)
  let out_d = v(out_p) - v(out_n)
  let first = 0
  let last = 0
  meas tran first when out_d=0 rise=1 td=4.8n
  meas tran last when out_d=0 rise=5 td=4.8n
  let counted = 79e9*(last - first)/4
  if abs(counted - 16) <= 0.01
    break
  end
  let next_try = $tries + 1
  set tries = "$&next_try"
  if $tries < 5
    let next = $high + 0.0078125
    set high = "$&next"
    destroy all
  end
end
wrdata sensitivity.txt tank_d out_d
let candidate = 1000*$high
echo candidate $&candidate > candidate.txt
.endc
