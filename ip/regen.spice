* Regenerative (Miller) divide-by-2: Gilbert cell, shunt-feedback TIA, emitter followers, varactor-tuned RF port
.subckt regen vcc vss lo_p lo_n out_p out_n tank_p tank_n tank_ct tune0 tune1 tune2 tune3 ngain nbias

* bias reference: quad bases at vcc - 0.55 V, RF port one Vbe lower
xrref vcc qref vss rppd w=2u l=8.3u                      $ 1.1 kohm x 0.5 mA = 0.55 V
xmr qref nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=3u as=3u pd=14u ps=14u    $ one unit, 0.5 mA
xcref vcc qref cap_cmim w=20u l=20u                      $ 0.6 pF, holds qref to vcc at f/2 and f
xrd vcc cd vss rppd w=8u l=1.36u                         $ 50 ohm, 0.15 to 0.47 V off xqd's Vce
xqd cd qref tank_ct vss npn13G2 Nx=8                     $ follower, feeds the loop pair through the spiral; large so its base current does not pull qref
xmd tank_ct nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=3u as=3u pd=14u ps=14u    $ one unit, 0.5 mA
xcct tank_ct vss cap_cmim w=25u l=25u                    $ 0.9 pF, decouples the centre tap

* LO coupling into the quad
xclp lo_p qbp cap_cmim w=18u l=18u                       $ 0.49 pF, about 8x the quad's input capacitance
xcln lo_n qbn cap_cmim w=18u l=18u
xrbp qref qbp vss rppd w=0.5u l=3.8u                     $ 2 kohm, well above the quad's input impedance at 79 GHz
xrbn qref qbn vss rppd w=0.5u l=3.8u

* switching quad
xq3 op qbp ea vss npn13G2 Nx=4                           $ 0.3 mA an emitter at full switch; Nx=2 lost K at 125 C to its higher base resistance
xq4 on qbn ea vss npn13G2 Nx=4
xq5 on qbp eb vss npn13G2 Nx=4
xq6 op qbn eb vss npn13G2 Nx=4

* RF pair, bases on the tuned port
xq1 ea tank_p tail vss npn13G2 Nx=4                      $ 0.3 mA an emitter at 27 C
xq2 eb tank_n tail vss npn13G2 Nx=4
xmt tail ngain vss vss sg13_hv_nmos w=50u l=0.5u ng=10 ad=15u as=15u pd=70u ps=70u       $ 5 units, 2.5 mA at 27 C; more current slows the quad

* Gilbert loads
xrlp vcc op vss rppd w=4u l=1.82u                        $ 130 ohm, 0.16 V at 27 C; keeps the quad under 1.5 V cold and its Vbc reverse hot
xrln vcc on vss rppd w=4u l=1.82u

* TIA with shunt feedback
xqt1 tp op te vss npn13G2 Nx=2
xqt2 tn on te vss npn13G2 Nx=2
xmte te ngain vss vss sg13_hv_nmos w=50u l=0.5u ng=10 ad=15u as=15u pd=70u ps=70u       $ 5 units, 2.5 mA at 27 C
xrcp vcc tp vss rppd w=4u l=2.2u                         $ 150 ohm, about the level of op
xrcn vcc tn vss rppd w=4u l=2.2u
xrfp tp op vss rppd w=2u l=4.4u                          $ 600 ohm transimpedance, sets the loop gain with the tail
xrfn tn on vss rppd w=2u l=4.4u

* loop followers and level shift
xqf1 vcc tp fb_p vss npn13G2 Nx=2
xqf2 vcc tn fb_n vss npn13G2 Nx=2
xrsp fb_p fs_p vss rppd w=4u l=2.4u                      $ 170 ohm, 0.34 V at 2 mA keeps the loop pair's Vbc reverse
xrsn fb_n fs_n vss rppd w=4u l=2.4u
xcsp fb_p fs_p cap_cmim w=8u l=8u                        $ 0.1 pF bypasses the level shift at f/2
xcsn fb_n fs_n cap_cmim w=8u l=8u
xmf1 fs_p nbias vss vss sg13_hv_nmos w=40u l=0.5u ng=8 ad=12u as=12u pd=56u ps=56u       $ 4 units, 2 mA
xmf2 fs_n nbias vss vss sg13_hv_nmos w=40u l=0.5u ng=8 ad=12u as=12u pd=56u ps=56u

* loop pair, drives the tuned port as a current so that the bank does not set the feedback factor
xqg1 tank_n fs_p gt vss npn13G2 Nx=4                     $ 1.1 mA an emitter at 125 C
xqg2 tank_p fs_n gt vss npn13G2 Nx=4
xmg gt ngain vss vss sg13_hv_nmos w=80u l=0.5u ng=16 ad=24u as=24u pd=112u ps=112u     $ 8 units, 4 mA at 27 C; sets the loop gain

* varactor bank, binary-weighted, unit m=11
* Inversion-mode pairs with source and drain on the tune line, so tune near vss gives the most capacitance.
* Single-finger devices, because the RF card adds a fixed gate resistance per instance.
xvar0p tune0 tank_p tune0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=11 ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode=1    $ 1 unit, 9.3 to 18.3 fF differential
xvar0n tune0 tank_n tune0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=11 ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode=1
xvar1p tune1 tank_p tune1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=22 ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode=1    $ 2 units
xvar1n tune1 tank_n tune1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=22 ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode=1
xvar2p tune2 tank_p tune2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=44 ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode=1    $ 4 units
xvar2n tune2 tank_n tune2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=44 ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode=1
xvar3ap tune3 tank_p tune3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=44 ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode=1   $ 8 units in two halves, each drawn as group 2
xvar3an tune3 tank_n tune3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=44 ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode=1
xvar3bp tune3 tank_p tune3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=44 ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode=1
xvar3bn tune3 tank_n tune3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=44 ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode=1

* output amplifier, AC-coupled so that the loop's offset does not reach the divider's clock
xrob vcc obias vss rppd w=1u l=2.2u                      $ 600 ohm x 0.5 mA = 0.3 V below vcc
xmob obias nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=3u as=3u pd=14u ps=14u    $ one unit
xcob vcc obias cap_cmim w=15u l=15u
xcap fb_p ap cap_cmim w=10u l=10u                        $ 150 fF from the loop follower, corner near 0.5 GHz with 2 kohm
xcan fb_n an cap_cmim w=10u l=10u
xrap obias ap vss rppd w=0.5u l=3.8u                     $ 2 kohm
xran obias an vss rppd w=0.5u l=3.8u
xqa1 ao_n ap at vss npn13G2 Nx=2
xqa2 ao_p an at vss npn13G2 Nx=2
xmat at nbias vss vss sg13_hv_nmos w=80u l=0.5u ng=16 ad=24u as=24u pd=112u ps=112u     $ 8 units, 4 mA
xrap2 vcc ao_p vss rppd w=4u l=1.45u                     $ 100 ohm, 0.8 Vpp differential when switched
xran2 vcc ao_n vss rppd w=4u l=1.45u

* output followers
xqe1 vcc ao_p out_p vss npn13G2 Nx=2
xqe2 vcc ao_n out_n vss npn13G2 Nx=2
xme1 out_p nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=12 ad=18u as=18u pd=84u ps=84u     $ 6 units, 3 mA
xme2 out_n nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=12 ad=18u as=18u pd=84u ps=84u

.ends regen
