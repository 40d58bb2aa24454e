* Hatrex bias cell with PTAT core, temperature-flat nbias, T-squared ngain and varactor well drivers

.subckt bias vcc vss trim0 trim1 trim2 trim3 tune0 tune1 tune2 tune3 ngain nbias

* PTAT core, pMOS unit 5u/1u at 10 uA
xp_core_a core_a ptat_gate vcc vcc sg13_hv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; 2 units, 20 uA a branch
xp_core_b core_b ptat_gate vcc vcc sg13_hv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; matches xp_core_a
xq_core_a1 core_a core_a vss vss npn13G2 Nx=1 ; eight separate devices, since each draws its own 10% area mismatch
xq_core_a2 core_a core_a vss vss npn13G2 Nx=1
xq_core_a3 core_a core_a vss vss npn13G2 Nx=1
xq_core_a4 core_a core_a vss vss npn13G2 Nx=1
xq_core_a5 core_a core_a vss vss npn13G2 Nx=1
xq_core_a6 core_a core_a vss vss npn13G2 Nx=1
xq_core_a7 core_a core_a vss vss npn13G2 Nx=1
xq_core_a8 core_a core_a vss vss npn13G2 Nx=1
xr_core core_b core_e vss rppd w=2u l=20.7u b=0 ; dVbe/R sets 20 uA at 27 C
xq_core_b1 core_e core_e vss vss npn13G2 Nx=8 ; 64 emitters against 8 gives dVbe near 54 mV
xq_core_b2 core_e core_e vss vss npn13G2 Nx=8
xq_core_b3 core_e core_e vss vss npn13G2 Nx=8
xq_core_b4 core_e core_e vss vss npn13G2 Nx=8
xq_core_b5 core_e core_e vss vss npn13G2 Nx=8
xq_core_b6 core_e core_e vss vss npn13G2 Nx=8
xq_core_b7 core_e core_e vss vss npn13G2 Nx=8
xq_core_b8 core_e core_e vss vss npn13G2 Nx=8

* core amplifier
xp_amp1_tail amp1_tail ptat_gate vcc vcc sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1 unit, 10 uA
xp_amp1_plus amp1_mirror core_a amp1_tail amp1_tail sg13_hv_pmos w=40u l=4u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u ; large and weakly inverted for low offset against 54 mV dVbe
xp_amp1_minus amp1_out core_b amp1_tail amp1_tail sg13_hv_pmos w=40u l=4u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u ; matches xp_amp1_plus
xn_amp1_diode amp1_mirror amp1_mirror vss vss sg13_hv_nmos w=10u l=5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; 5 uA, large for matching, low Vgs keeps the pair saturated at 125 C
xn_amp1_mirror amp1_out amp1_mirror vss vss sg13_hv_nmos w=10u l=5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; matches xn_amp1_diode
xc_amp1 amp1_out vss cap_cmim w=32u l=32u ; dominant pole, about 1.5 pF
xn_amp1_drive ptat_gate amp1_out vss vss sg13_hv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u ; same density as the load at 10 uA
xp_ptat_diode ptat_gate ptat_gate vcc vcc sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1 unit

* CTAT branch, Vbe over rppd
xp_amp2_tail amp2_tail ptat_gate vcc vcc sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1 unit, 10 uA
xp_amp2_plus amp2_mirror core_a amp2_tail amp2_tail sg13_hv_pmos w=40u l=4u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u ; as the core amplifier
xp_amp2_minus amp2_out ctat_node amp2_tail amp2_tail sg13_hv_pmos w=40u l=4u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u ; matches xp_amp2_plus
xn_amp2_diode amp2_mirror amp2_mirror vss vss sg13_hv_nmos w=10u l=5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; 5 uA
xn_amp2_mirror amp2_out amp2_mirror vss vss sg13_hv_nmos w=10u l=5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; matches xn_amp2_diode
xc_amp2 amp2_out vss cap_cmim w=103u l=103u ; about 16 pF, ctat_gate carries 51 mirror units and makes the second pole
xn_amp2_drive ctat_gate amp2_out vss vss sg13_hv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u ; same density as the load at 10 uA
xp_ctat_diode ctat_gate ctat_gate vcc vcc sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1 unit
xp_ctat ctat_node ctat_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u ; 4 units, a low resistance keeps the ctat_node pole high
xr_ctat ctat_node vss vss rppd w=1u l=69.3u b=0 ; Vbe over 18 kohm, 40 uA

* nbias, PTAT plus CTAT units
xp_nbias_ptat nbias ptat_gate vcc vcc sg13_hv_pmos w=90u l=1u ng=18 ad=17.1p as=18.6p pd=96.8u ps=107u ; 18 PTAT units
xp_nbias_ctat nbias ctat_gate vcc vcc sg13_hv_pmos w=160u l=1u ng=32 ad=30.4p as=31.9p pd=172u ps=183u ; 32 CTAT units, 18:32 cancels the slope
xn_nbias nbias nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; unit sink as diode, 0.5 mA
xc_nbias nbias vss cap_cmim w=58u l=58u ; about 5 pF line decoupling
xc_nbias_wire nbias vss cparasitic c=20f ; line across the macro

* ngain, PTAT plus a clipped PTAT-minus-CTAT surplus
* The surplus is zero below about +10 C, so the 40 direct units alone set the -40 C ratio, and the 13:13 sink and
* source ratio with the 8:1 output mirror sets the 125 C ratio. Retune them in that order. At 27 C the surplus
* is only about 10 uA, the difference of two 130 uA legs, so mismatch in those legs sets most of the spread in ngain.
xp_gain_ptat ngain ptat_gate vcc vcc sg13_hv_pmos w=200u l=1u ng=40 ad=38p as=39.5p pd=215u ps=226u ; 40 PTAT units
xp_gain_ptat_ref gain_ptat_sink ptat_gate vcc vcc sg13_hv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; 2 PTAT units
xn_gain_ptat_diode gain_ptat_sink gain_ptat_sink vss vss sg13_hv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.4u ; 2 sink units of 10 uA
xn_gain_ptat gain_ptat_high gain_ptat_sink vss vss sg13_hv_nmos w=26u l=2u ng=13 ad=5.24p as=5.24p pd=33.3u ps=33.3u ; 13 PTAT units
xp_gain_ctat gain_diff ctat_gate vcc vcc sg13_hv_pmos w=65u l=1u ng=13 ad=13.1p as=13.1p pd=75.2u ps=75.2u ; 13 CTAT units
xp_gain_diff_diode gain_diff gain_diff vcc vcc sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1 unit, takes only the surplus
xp_gain_diff ngain gain_diff vcc vcc sg13_hv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u ; 8 units
xn_ngain ngain ngain vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; unit sink as diode, 0.5 mA at 27 C
xc_ngain ngain vss cap_cmim w=58u l=58u ; about 5 pF line decoupling
xc_ngain_wire ngain vss cparasitic c=20f ; line to the regen tails

* surplus enable
* The surplus is held off until both amplifier loops run and the core has settled. While the CTAT branch is
* still off, 13 PTAT units against none would lift ngain to several times its value at power-up.
xn_gain_enable_ctat gain_ptat_mid start_sense_ctat gain_ptat_high vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u ; off until the CTAT branch runs
xn_gain_enable gain_diff gain_enable gain_ptat_mid vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u ; ramps on with gain_enable
xp_gain_enable gain_enable ptat_gate vcc vcc sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1 unit
xn_gain_enable_pull gain_enable vcc vss vss sg13_hv_nmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-down, about 1 uA
xc_gain_enable gain_enable vss cap_cmim w=36.5u l=36.5u ; 2 pF, about 0.3 us to reach the switch threshold

* well driver cascode bias
xp_cascode cascode_gate ptat_gate vcc vcc sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 10 uA
xn_cascode_ref cascode_gate cascode_gate cascode_foot vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode density, 2.5 uA/um
xr_cascode cascode_foot vss vss rppd w=1u l=134u b=0 ; 34 kohm, 0.35 V foot, switch drains stay below 1 V

* well drivers
* Each bit is inverted once in its drive stage, so a high pin leaves its well at vcc (least capacitance) and a low
* pin pulls it to vss. The well loads scale with their varactor groups for about 100 ns of settling each.
xn_well0_switch well0_mid trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u ; thin oxide, 1.2 V gate
xn_well0_cascode well0_drive cascode_gate well0_mid vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u ; holds well0_mid below 1 V
xr_well0_drive vcc well0_drive vss rppd w=0.5u l=400u b=0 ; 203 kohm, 16 uA with the bit high
xn_well0_pull tune0 well0_drive vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u ; well within 70 mV of vss
xr_tune0 vcc tune0 vss rppd w=0.5u l=200u b=0 ; 102 kohm for 1 varactor unit

xn_well1_switch well1_mid trim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u ; thin oxide, 1.2 V gate
xn_well1_cascode well1_drive cascode_gate well1_mid vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u ; holds well1_mid below 1 V
xr_well1_drive vcc well1_drive vss rppd w=0.5u l=400u b=0 ; 203 kohm, 16 uA with the bit high
xn_well1_pull tune1 well1_drive vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u ; well within 70 mV of vss
xr_tune1 vcc tune1 vss rppd w=0.5u l=200u b=0 ; 102 kohm for 2 varactor units

xn_well2_switch well2_mid trim2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u ; thin oxide, 1.2 V gate
xn_well2_cascode well2_drive cascode_gate well2_mid vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u ; holds well2_mid below 1 V
xr_well2_drive vcc well2_drive vss rppd w=0.5u l=400u b=0 ; 203 kohm, 16 uA with the bit high
xn_well2_pull tune2 well2_drive vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u ; well within 70 mV of vss
xr_tune2 vcc tune2 vss rppd w=0.5u l=200u b=0 ; 102 kohm for 4 varactor units

xn_well3_switch well3_mid trim3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u ; thin oxide, 1.2 V gate
xn_well3_cascode well3_drive cascode_gate well3_mid vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u ; holds well3_mid below 1 V
xr_well3_drive vcc well3_drive vss rppd w=0.5u l=400u b=0 ; 203 kohm, 16 uA with the bit high
xn_well3_pull tune3 well3_drive vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u ; well within 70 mV of vss
xr_tune3 vcc tune3 vss rppd w=0.5u l=100u b=0 ; 51 kohm for 8 varactor units

* start-up
xp_start_sense start_sense ptat_gate vcc vcc sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1 unit, 10 uA once the core runs
xn_start_pull start_sense vcc vss vss sg13_hv_nmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-down, about 1 uA
xp_start_sense_ctat start_sense_ctat ctat_gate vcc vcc sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 1 unit, 10 uA once the CTAT branch runs
xn_start_pull_ctat start_sense_ctat vcc vss vss sg13_hv_nmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-down, about 1 uA
xp_start_drop start_supply start_supply vcc vcc sg13_hv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds the kicks off until vcc can also run the core
xp_start_kick1 amp1_out start_sense start_supply vcc sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; charges amp1_out while the core is off, weak to limit the PTAT overshoot
xp_start_kick2 amp2_out start_sense_ctat start_supply vcc sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u ; charges amp2_out until the CTAT branch runs

.ends bias
