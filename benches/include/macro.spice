* Macro under test: 50 ohm differential source, trim pins from vdig through 1 kohm, 100 fF loads
.include ../../ip/hatrex.spice
.include ../../trim/codes.spice
.include envelope.spice

vcc vcc 0 {vdd}

* input, a sine of twice the stated amplitude behind 50 ohm per side, at a VCO follower's level (vcc - 1 V)
* With boost set, a second sine adds that much at first and dies away with a 0.5 ns time constant.
.param boost=0
vsrc_p src_p boost_p dc {vdd-1} sin({vdd-1} {ain/2} {fin})
vsrc_n src_n boost_n dc {vdd-1} sin({vdd-1} {-ain/2} {fin})
vboost_p boost_p 0 dc 0 sin(0 {boost/2} {fin} 0 2e9)
vboost_n boost_n 0 dc 0 sin(0 {-boost/2} {fin} 0 2e9)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* trim pins
vbit0 pin0 0 {vdig*bit0}
vbit1 pin1 0 {vdig*bit1}
vbit2 pin2 0 {vdig*bit2}
vbit3 pin3 0 {vdig*bit3}
rbit0 pin0 trim0 1k
rbit1 pin1 trim1 1k
rbit2 pin2 trim2 1k
rbit3 pin3 trim3 1k

* operating-point hint for the bias core
.include bias_hint.spice

xdut vcc 0 in_p in_n out_p out_n trim0 trim1 trim2 trim3 hatrex
cload_p out_p 0 100f
cload_n out_n 0 100f

.include kick.spice
