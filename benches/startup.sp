bias start-up from a supply ramp, trim code 8

* supply ramp and trim pins
vcc vcc 0 pwl(0 0 1u {vdd})
vdig vdig 0 pwl(0 0 1u {vdig})
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vdig 1k

xbias vcc 0 trim0 trim1 trim2 trim3 tune0 tune1 tune2 tune3 ngain nbias bias

* varactor wells and the gate loads of the macro's sinks, 600u on nbias and 300u on ngain
* The wells are held at their near-vss capacitance, about twice the value at vcc, so settling is not flattered.
ctune0 tune0 0 91f
ctune1 tune1 0 154f
ctune2 tune2 0 280f
ctune3 tune3 0 557f
vtails tails 0 pwl(0 0 {1.5/vdd*1u} 1.5)
xload_nbias1 tails nbias 0 0 sg13_hv_nmos w=295u l=0.5u ng=59 ad=56.8p as=56.8p pd=323u ps=323u
xload_nbias2 tails nbias 0 0 sg13_hv_nmos w=295u l=0.5u ng=59 ad=56.8p as=56.8p pd=323u ps=323u
xload_ngain tails ngain 0 0 sg13_hv_nmos w=300u l=0.5u ng=60 ad=57p as=58.5p pd=323u ps=333u

* measured unit sinks
vsense_nbias tails sense_nbias 0
xsink_nbias sense_nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
vsense_ngain tails sense_ngain 0
xsink_ngain sense_ngain ngain 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

.control
save i(vsense_nbias) i(vsense_ngain) v(xbias.core_a) v(xbias.core_e)
tran 5n 12u

* The final value is taken at the end of the run, so a run that ends before the
* currents settle reports a late crossing rather than a short time.
let nbias_final = i(vsense_nbias)[length(time) - 1]
let ngain_final = i(vsense_ngain)[length(time) - 1]
let nbias_error = abs(i(vsense_nbias)/nbias_final - 1)
let ngain_error = abs(i(vsense_ngain)/ngain_final - 1)
meas tran nbias_settle when nbias_error=0.01 cross=last
meas tran ngain_settle when ngain_error=0.01 cross=last
let settle_us = max(nbias_settle, ngain_settle)*1e6
print settle_us

* final currents and the bias cell's largest HBT collector-emitter voltage
let nbias_ua = nbias_final*1e6
let ngain_ua = ngain_final*1e6
meas tran vce_core_a max v(xbias.core_a)
meas tran vce_core_b max v(xbias.core_e)
let vce_max_v = max(vce_core_a, vce_core_b)
print nbias_ua ngain_ua vce_max_v
.endc
.end
