Hatrex divide bench: 79 GHz at 400 mVpp differential, trimmed code
.param fin=79e9 ain=0.4
.include include/macro.spice

.control
tran 0.5p 4n

let tank_d = v(xdut.tank_p) - v(xdut.tank_n)
let out_d = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata divide.txt tank_d out_d

meas tran supply_avg avg i(vcc) from=2.8n to=4n
let supply_ma = -1000*supply_avg
print supply_ma
.include include/vce.inc
print vce_max_v
.endc
