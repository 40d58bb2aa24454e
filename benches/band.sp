Hatrex band bench: 76 and 82 GHz at 400 mVpp differential, trimmed code
.param fin=76e9 ain=0.4
.include include/macro.spice

.control
set wr_singlescale
set wr_vecnames

* lower band edge
alterparam fin = 76e9
reset
tran 0.5p 4n
let tank_d = v(xdut.tank_p) - v(xdut.tank_n)
let out_d = v(out_p) - v(out_n)
wrdata band76.txt tank_d out_d
destroy all

* upper band edge
alterparam fin = 82e9
reset
tran 0.5p 4n
let tank_d = v(xdut.tank_p) - v(xdut.tank_n)
let out_d = v(out_p) - v(out_n)
wrdata band82.txt tank_d out_d
.endc
