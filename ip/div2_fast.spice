* div2_fast: first ECL master-slave divide-by-2, 38 to 41 GHz clock
.subckt div2_fast vcc vss clk_p clk_n out_p out_n nbias

* master latch, transparent while clk_p is high
xrmp vcc mas_p vss rppd w=2.1u l=0.5u b=0                 $ 95 ohm, 0.29 V swing at 3 mA; l at the kit's minimum
xrmn vcc mas_n vss rppd w=2.1u l=0.5u b=0
xqmd1 mas_n sla_n mas_data vss npn13G2 Nx=2               $ 1.5 mA an emitter when on, near peak fT
xqmd2 mas_p sla_p mas_data vss npn13G2 Nx=2
xqmh1 mas_n mas_p mas_hold vss npn13G2 Nx=2               $ hold pair matches the data pair
xqmh2 mas_p mas_n mas_hold vss npn13G2 Nx=2
xqmc1 mas_data clk_p mas_tail vss npn13G2 Nx=2            $ clock pair carries the whole tail
xqmc2 mas_hold clk_n mas_tail vss npn13G2 Nx=2
xmmt mas_tail nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u   $ 6 units, 3 mA

* slave latch, transparent while clk_n is high
xrsp vcc sla_p vss rppd w=2.1u l=0.5u b=0                 $ 95 ohm, 0.29 V swing at 3 mA
xrsn vcc sla_n vss rppd w=2.1u l=0.5u b=0
xqsd1 sla_n mas_p sla_data vss npn13G2 Nx=2
xqsd2 sla_p mas_n sla_data vss npn13G2 Nx=2
xqsh1 sla_n sla_p sla_hold vss npn13G2 Nx=2
xqsh2 sla_p sla_n sla_hold vss npn13G2 Nx=2
xqsc1 sla_data clk_n sla_tail vss npn13G2 Nx=2
xqsc2 sla_hold clk_p sla_tail vss npn13G2 Nx=2
xmst sla_tail nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u   $ 6 units, 3 mA

* output followers
xqop vcc sla_p out_p vss npn13G2 Nx=2                     $ 1 mA an emitter, drives the next clock pair
xqon vcc sla_n out_n vss npn13G2 Nx=2
xmop out_p nbias vss vss sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u     $ 4 units, 2 mA
xmon out_n nbias vss vss sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u

.ends div2_fast
