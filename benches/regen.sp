regen bench: 79 GHz LO from emitter followers, div2_fast's clock pairs as load, code 8
.param fin=79e9 alo=0.4
.csparam fin=fin
.include ../ip/spiral.spice
.include include/envelope.spice

vcc vcc 0 {vdd}

* bias lines, bench current sources into diode-connected unit sinks
* ngain_current is the bias cell's ngain at the corner's temperature, from the configuration.
ibias vcc nbias 0.5m
xmbias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
cnbias nbias 0 5p
igain vcc ngain {ngain_current}
xmgain ngain ngain 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
cngain ngain 0 5p

* LO, alo peak to peak differential behind 50 ohm per side, into emitter followers as inbuf drives it
vlo_p lo_src_p vcc dc -0.3 sin(-0.3 {alo/4} {fin})
vlo_n lo_src_n vcc dc -0.3 sin(-0.3 {-alo/4} {fin})
rlo_p lo_src_p lo_base_p 50
rlo_n lo_src_n lo_base_n 50
xqlo_p vcc lo_base_p lo_p 0 npn13G2 Nx=3
xqlo_n vcc lo_base_n lo_n 0 npn13G2 Nx=3
xmlo_p lo_p nbias 0 0 sg13_hv_nmos w=80u l=0.5u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xmlo_n lo_n nbias 0 0 sg13_hv_nmos w=80u l=0.5u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u

* varactor code 8
vtune_low tune_low 0 0.05
rtune0 tune_low tune0 20k
rtune1 tune_low tune1 20k
rtune2 tune_low tune2 20k
rtune3 vcc tune3 1k

* regen one level down, under the same path as in the macro, so that the kick line is shared
.subckt fixture vcc vss lo_p lo_n out_p out_n tank_p tank_n tank_ct tune0 tune1 tune2 tune3 ngain nbias
xregen vcc vss lo_p lo_n out_p out_n tank_p tank_n tank_ct tune0 tune1 tune2 tune3 ngain nbias regen
.ends fixture

xdut vcc 0 lo_p lo_n out_p out_n tank_p tank_n tank_ct tune0 tune1 tune2 tune3 ngain nbias fixture
xspiral tank_p tank_n tank_ct 0 spiral

.include include/kick.spice

* div2_fast's master and slave clock pairs, under diode-connected stand-ins for its latch pairs
xqnm_data vcc vcc next_m_data 0 npn13G2 Nx=2
xqnm_hold vcc vcc next_m_hold 0 npn13G2 Nx=2
xqnm_p next_m_data out_p next_m_tail 0 npn13G2 Nx=2
xqnm_n next_m_hold out_n next_m_tail 0 npn13G2 Nx=2
xmnm next_m_tail nbias 0 0 sg13_hv_nmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u
xqns_data vcc vcc next_s_data 0 npn13G2 Nx=2
xqns_hold vcc vcc next_s_hold 0 npn13G2 Nx=2
xqns_n next_s_data out_n next_s_tail 0 npn13G2 Nx=2
xqns_p next_s_hold out_p next_s_tail 0 npn13G2 Nx=2
xmns next_s_tail nbias 0 0 sg13_hv_nmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u

.control
save tank_p tank_n out_p out_n
tran 0.5p 4n

let tank_d = v(tank_p) - v(tank_n)
let out_d = v(out_p) - v(out_n)

* tank envelope in two windows near the end
let late_end = 4n
let late_start = late_end - envelope_window
let early_end = late_end - envelope_span
let early_start = early_end - envelope_window
meas tran early_max max tank_d from=$&early_start to=$&early_end
meas tran early_min min tank_d from=$&early_start to=$&early_end
meas tran late_max max tank_d from=$&late_start to=$&late_end
meas tran late_min min tank_d from=$&late_start to=$&late_end
let tank_early_mvpp = 1000*(early_max - early_min)
let tank_late_mvpp = 1000*(late_max - late_min)
print tank_early_mvpp tank_late_mvpp

* output period over the last 16 cycles
meas tran first_rise when out_d=0 rise=1 td=3.1n
meas tran last_rise when out_d=0 rise=17 td=3.1n
let held = tank_late_mvpp >= 1000*envelope_floor & tank_late_mvpp >= envelope_hold*tank_early_mvpp
let grown = tank_late_mvpp >= envelope_grow*tank_early_mvpp
let divides = held | grown
print divides

* A ratio is printed only for a tank that holds, because a decaying ring also crosses zero near 39.5 GHz.
if divides
  let ratio = fin*(last_rise - first_rise)/16
else
  let ratio = 0
end
print ratio

meas tran out_max max out_d from=3.1n to=4n
meas tran out_min min out_d from=3.1n to=4n
let swing_mvpp = 1000*(out_max - out_min)
print swing_mvpp
.endc
.end
