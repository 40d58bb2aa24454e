Hatrex breakdown bench: largest HBT Vce at 76 and 79 GHz, 400 mVpp differential, trimmed code
.param fin=76e9 ain=0.4
.include include/macro.spice

.control
set wr_singlescale
set wr_vecnames

* lower band edge, where the tank swings most
alterparam fin = 76e9
reset
tran 0.5p 4n
let tank_d = v(xdut.tank_p) - v(xdut.tank_n)
let out_d = v(out_p) - v(out_n)
wrdata breakdown76.txt tank_d out_d
.include include/vce.inc
let vce_max_v_76ghz = vce_max_v
print vce_max_v_76ghz
destroy all

* band centre
alterparam fin = 79e9
reset
tran 0.5p 4n
let tank_d = v(xdut.tank_p) - v(xdut.tank_n)
let out_d = v(out_p) - v(out_n)
wrdata breakdown79.txt tank_d out_d
.include include/vce.inc
let vce_max_v_79ghz = vce_max_v
print vce_max_v_79ghz
.endc
