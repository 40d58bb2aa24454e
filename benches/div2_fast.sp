div2_fast toggle bench: 39.5 GHz clock from emitter followers, next-stage clock pairs as load
.param fclk=39.5e9 aclk=0.7
.csparam fclk=fclk

* supply ramp, run from uic
* ngspice finds no operating point for latches whose off side carries under 1 nA at -40 C (the HBT thermal
* node goes NaN), so the run starts from uic with every node at 0 V and the supply ramps up.
vcc vcc 0 pwl(0 0 150p {vdd})

* bias line as the bias cell drives it, a unit sink at 0.5 mA with 5 pF
ibias vcc nbias 0.5m
xmbias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
cnbias nbias 0 5p

* bias line hold during the ramp
* From uic the sinks' gates pull the line about 90 mV low while the supply ramps, even when it starts from .ic,
* and 0.5 mA takes nanoseconds to refill 5 pF. A replica unit sink therefore holds the line through a switch
* until 300 ps.
iref 0 nbias_ref 0.5m
xmref nbias_ref nbias_ref 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
eref nbias_hold 0 nbias_ref 0 1
shold nbias_hold nbias release 0 hold_switch
vrelease release 0 pwl(0 1 300p 1 310p 0)
.model hold_switch sw vt=0.5 ron=1 roff=1e12

* clock, aclk peak to peak differential behind 50 ohm per side, into emitter followers
vclk_p clk_src_p vcc dc -0.1 sin(-0.1 {aclk/4} {fclk})
vclk_n clk_src_n vcc dc -0.1 sin(-0.1 {-aclk/4} {fclk})
rclk_p clk_src_p clk_base_p 50
rclk_n clk_src_n clk_base_n 50
xqclk_p vcc clk_base_p clk_p 0 npn13G2 Nx=2
xqclk_n vcc clk_base_n clk_n 0 npn13G2 Nx=2
xmclk_p clk_p nbias 0 0 sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u
xmclk_n clk_n nbias 0 0 sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u

xdut vcc 0 clk_p clk_n out_p out_n nbias div2_fast

* start state
* A 0.5 mA differential pulse into the master outputs just after the ramp sets the latches one way, so the
* start does not rest on rounding or on small asymmetries of the load.
istart xdut.mas_n xdut.mas_p pulse(0 0.5m 150p 10p 10p 100p)

* next stage, div2 master and slave clock pairs under diode-connected stand-ins for its latch pairs
xqnm_data vcc vcc next_m_data 0 npn13G2 Nx=1
xqnm_hold vcc vcc next_m_hold 0 npn13G2 Nx=1
xqnm_p next_m_data out_p next_m_tail 0 npn13G2 Nx=1
xqnm_n next_m_hold out_n next_m_tail 0 npn13G2 Nx=1
xmnm next_m_tail nbias 0 0 sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u
xqns_data vcc vcc next_s_data 0 npn13G2 Nx=1
xqns_hold vcc vcc next_s_hold 0 npn13G2 Nx=1
xqns_n next_s_data out_n next_s_tail 0 npn13G2 Nx=1
xqns_p next_s_hold out_p next_s_tail 0 npn13G2 Nx=1
xmns next_s_tail nbias 0 0 sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u

.control
save out_p out_n vcc xdut.mas_p xdut.mas_n xdut.mas_data xdut.mas_hold xdut.mas_tail
+ xdut.sla_p xdut.sla_n xdut.sla_data xdut.sla_hold xdut.sla_tail
tran 0.1p 1.2n 0 0.25p uic

let out_d = v(out_p) - v(out_n)

* division ratio over eight output periods
meas tran first_rise when out_d=0 rise=1 td=0.6n
meas tran last_rise when out_d=0 rise=9 td=0.6n
let ratio = fclk*(last_rise - first_rise)/8
print ratio

* output swing
meas tran out_max max out_d from=0.6n to=1.2n
meas tran out_min min out_d from=0.6n to=1.2n
let swing_mvpp = 1000*(out_max - out_min)
print swing_mvpp

* largest Vce of the 14 HBTs
let vce_each = vector(14)
let vce_each[0] = vecmax(v(xdut.mas_n) - v(xdut.mas_data))
let vce_each[1] = vecmax(v(xdut.mas_p) - v(xdut.mas_data))
let vce_each[2] = vecmax(v(xdut.mas_n) - v(xdut.mas_hold))
let vce_each[3] = vecmax(v(xdut.mas_p) - v(xdut.mas_hold))
let vce_each[4] = vecmax(v(xdut.mas_data) - v(xdut.mas_tail))
let vce_each[5] = vecmax(v(xdut.mas_hold) - v(xdut.mas_tail))
let vce_each[6] = vecmax(v(xdut.sla_n) - v(xdut.sla_data))
let vce_each[7] = vecmax(v(xdut.sla_p) - v(xdut.sla_data))
let vce_each[8] = vecmax(v(xdut.sla_n) - v(xdut.sla_hold))
let vce_each[9] = vecmax(v(xdut.sla_p) - v(xdut.sla_hold))
let vce_each[10] = vecmax(v(xdut.sla_data) - v(xdut.sla_tail))
let vce_each[11] = vecmax(v(xdut.sla_hold) - v(xdut.sla_tail))
let vce_each[12] = vecmax(v(vcc) - v(out_p))
let vce_each[13] = vecmax(v(vcc) - v(out_n))
let vce_max_v = vecmax(vce_each)
print vce_max_v
.endc
.end
