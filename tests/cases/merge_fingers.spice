* an extracted block: three fingers of one MOS (one with drain and source the other way round), a fourth
* finger with its own source area, a device already at m=2 beside a like one, another gate, an HBT and a wire
.subckt block vcc vss a b tune
X0 out a vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u
X1 vss a out vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u
X2 out a vss vss sg13_hv_nmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=0.5u
X3 out a vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=2.1p ps=9u w=5u l=0.5u
X4 tune b tune vss sg13_hv_nmos w=1u l=0.45u rfmode=1 m=2
X5 tune b tune vss sg13_hv_nmos w=1u l=0.45u rfmode=1
X6 out b vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u
Xq1 vcc out a vss npn13g2 nx=2
C0 out vss 1.5f
.ends block
