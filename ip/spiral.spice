* Centre-tapped octagonal spiral on TopMetal2 (the kit's inductor3 PCell), lumped model
.subckt spiral p n ct vss turns=1 width=8u space=2.1u inner=39u ratio=0.5
* inner = 39 um centres code 8's band at 400 mVpp (model, drawn regen) near 79 GHz at typical and fast_cold, where
* the run of passing codes is open and the search's pick rests on code 8's own offset

* geometry
.param outer = {inner + 2*turns*width + 2*(turns - 1)*space}
.param mean = {(inner + outer)/2}
.param fill = {(outer - inner)/(outer + inner)}
.param length = {turns*8*0.41421*mean + 2*outer}

* differential L, modified Wheeler formula for an octagon (K1 = 2.25, K2 = 3.55)
.param ldiff = {2.25*1.25664e-6*turns*turns*mean/(1 + 3.55*fill)}

* half-winding self inductance with coupling k between the halves
.param kc = 0.55
.param lhalf = {ldiff/(2*(1 + kc))}

* series R at 39.5 GHz: TopMetal2 3 um Al, skin depth 0.42 um
.param rdc = {0.011*length/width}
.param skin = {width*3e-6/(2*0.42e-6*(width + 3e-6))}
.param rhalf = {rdc*(skin > 1 ? skin : 1)/2}

* oxide capacitance of the winding (11 um of oxide, fringe doubles it) and turn-to-turn capacitance
.param cox = {2*3.45e-11*length*width/11e-6}
.param cturn = {(turns - 1)*0.08e-15*length*1e6/(space*1e6)}

* substrate: 20 ohm.cm under a 90 um square footprint
.param rsub = {400*(90e-6/outer)}

lp p mp {lhalf}
rp mp ct {rhalf}
* the n half is written from the tap outwards, so a differential current aids the flux
ln mn n {lhalf}
rn ct mn {rhalf}
kpn lp ln {kc}

cp p sp {cox/4}
cn n sn {cox/4}
cc ct sc {cox/2}
rsp sp vss {2*rsub}
rsn sn vss {2*rsub}
rsc sc vss {rsub}
cw p n {cturn}
.ends spiral
