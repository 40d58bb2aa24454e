* div2: ECL master-slave divide-by-2 for the 20 GHz and 10 GHz stages
.subckt div2 vcc vss clk_p clk_n q_p q_n out_p out_n nbias

* master latch, transparent while clk_p is high
xrmp vcc mas_p vss rppd w=2u l=0.81u b=0                  $ 140 ohm, 0.28 V swing at 2 mA
xrmn vcc mas_n vss rppd w=2u l=0.81u b=0
xqmd1 mas_n q_n mas_data vss npn13G2 Nx=1                 $ 2 mA an emitter, 20 GHz needs no more
xqmd2 mas_p q_p mas_data vss npn13G2 Nx=1
xqmh1 mas_n mas_p mas_hold vss npn13G2 Nx=1
xqmh2 mas_p mas_n mas_hold vss npn13G2 Nx=1
xqmc1 mas_data clk_p mas_tail vss npn13G2 Nx=1
xqmc2 mas_hold clk_n mas_tail vss npn13G2 Nx=1
xmmt mas_tail nbias vss vss sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u   $ 4 units, 2 mA

* slave latch, transparent while clk_n is high
xrsp vcc q_p vss rppd w=2u l=0.81u b=0                    $ 140 ohm, 0.28 V swing at 2 mA
xrsn vcc q_n vss rppd w=2u l=0.81u b=0
xqsd1 q_n mas_p sla_data vss npn13G2 Nx=1
xqsd2 q_p mas_n sla_data vss npn13G2 Nx=1
xqsh1 q_n q_p sla_hold vss npn13G2 Nx=1
xqsh2 q_p q_n sla_hold vss npn13G2 Nx=1
xqsc1 sla_data clk_n sla_tail vss npn13G2 Nx=1
xqsc2 sla_hold clk_p sla_tail vss npn13G2 Nx=1
xmst sla_tail nbias vss vss sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u   $ 4 units, 2 mA

* output followers
xqop vcc q_p out_p vss npn13G2 Nx=1                       $ 1.5 mA, near peak fT
xqon vcc q_n out_n vss npn13G2 Nx=1
xmop out_p nbias vss vss sg13_hv_nmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.3u ps=42.9u     $ 3 units, 1.5 mA
xmon out_n nbias vss vss sg13_hv_nmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.3u ps=42.9u

* wire loads
xcw1 mas_p vss cparasitic c=3f
xcw2 mas_n vss cparasitic c=3f
xcw3 q_p vss cparasitic c=5f                              $ also reaches the output buffer
xcw4 q_n vss cparasitic c=5f
xcw5 out_p vss cparasitic c=5f
xcw6 out_n vss cparasitic c=5f
.ends div2
