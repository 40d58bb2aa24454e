* Hatrex top cell: divide-by-16 prescaler, 76 to 82 GHz in, about 5 GHz out
.subckt hatrex vcc vss in_p in_n out_p out_n trim0 trim1 trim2 trim3

xinbuf vcc vss in_p in_n lo_p lo_n nbias inbuf
xregen vcc vss lo_p lo_n clk1_p clk1_n tank_p tank_n tank_ct tune0 tune1 tune2 tune3 ngain nbias regen
xspiral tank_p tank_n tank_ct vss spiral
xdiv1 vcc vss clk1_p clk1_n clk2_p clk2_n nbias div2_fast
xdiv2 vcc vss clk2_p clk2_n q2_p q2_n clk3_p clk3_n nbias div2
xdiv3 vcc vss clk3_p clk3_n q3_p q3_n out3_p out3_n nbias div2
xoutbuf vcc vss q3_p q3_n out_p out_n nbias outbuf
xbias vcc vss trim0 trim1 trim2 trim3 tune0 tune1 tune2 tune3 ngain nbias bias

* supply decoupling, 9.6 pF in four plates beside the blocks
xdec1 vcc vss cap_cmim w=40u l=40u
xdec2 vcc vss cap_cmim w=40u l=40u
xdec3 vcc vss cap_cmim w=40u l=40u
xdec4 vcc vss cap_cmim w=40u l=40u

* wire loads between blocks
xwclk1p clk1_p vss cparasitic c=8f
xwclk1n clk1_n vss cparasitic c=8f
xwclk2p clk2_p vss cparasitic c=6f
xwclk2n clk2_n vss cparasitic c=6f
xwclk3p clk3_p vss cparasitic c=6f
xwclk3n clk3_n vss cparasitic c=6f
xwq3p q3_p vss cparasitic c=6f
xwq3n q3_n vss cparasitic c=6f
xwlop lo_p vss cparasitic c=6f
xwlon lo_n vss cparasitic c=6f
xwngain ngain vss cparasitic c=20f
xwtune0 tune0 vss cparasitic c=5f
xwtune1 tune1 vss cparasitic c=5f
xwtune2 tune2 vss cparasitic c=5f
xwtune3 tune3 vss cparasitic c=5f
xwnbias nbias vss cparasitic c=40f
.ends hatrex
