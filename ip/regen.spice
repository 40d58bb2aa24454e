* Regenerative (Miller) divide-by-2: Gilbert cell, shunt-feedback TIA, emitter followers, varactor-tuned RF port
* Sinks leave drain and source areas to the model: the extracted netlist carries the drawn ones.
.subckt regen vcc vss lo_p lo_n out_p out_n tank_p tank_n tank_ct tune0 tune1 tune2 tune3 ngain nbias

* bias reference: quad bases at vcc - 0.55 V, RF port one Vbe lower
xrref vcc qref vss rppd w=2u l=8.3u                      $ 1.1 kohm x 0.5 mA = 0.55 V
xmr qref nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2    $ one unit, 0.5 mA
xcref vcc qref cap_cmim w=20u l=20u                      $ 0.6 pF, holds qref to vcc at f/2 and f
xrd vcc cd vss rppd w=8u l=1.36u                         $ 50 ohm, 0.15 to 0.47 V off xqd's Vce
xqd cd qref tank_ct vss npn13G2 Nx=8                     $ follower, feeds the loop pair through the spiral; large so its base current does not pull qref
xmd tank_ct nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2    $ one unit, 0.5 mA
xcct tank_ct vss cap_cmim w=25u l=25u                    $ 0.9 pF, decouples the centre tap

* LO coupling into the quad
xclp lo_p qbp cap_cmim w=18u l=18u                       $ 0.49 pF, about 8x the quad's input capacitance
xcln lo_n qbn cap_cmim w=18u l=18u
xrbp qref qbp vss rppd w=0.5u l=3.8u                     $ 2 kohm, well above the quad's input impedance at 79 GHz
xrbn qref qbn vss rppd w=0.5u l=3.8u

* switching quad
xq3 op qbp ea vss npn13G2 Nx=4                           $ Nx=2 switched slower at 125 C for its higher base resistance
xq4 on qbn ea vss npn13G2 Nx=4
xq5 on qbp eb vss npn13G2 Nx=4
xq6 op qbn eb vss npn13G2 Nx=4

* RF pair, bases on the tuned port
* Split tail with the emitters joined through xrdeg, so that its transconductance follows xrdeg and not the HBTs'
* own emitter resistance, which the HBT corners move by a quarter.
xq1 ea tank_p e1 vss npn13G2 Nx=4                        $ Nx=4 halves the intrinsic emitter resistance of Nx=2
xq2 eb tank_n e2 vss npn13G2 Nx=4
xrdeg e1 e2 vss rppd w=6u l=0.65u                        $ 40 ohm, about the pair's own 1/gm plus emitter resistance
xmt1 e1 nbias vss vss sg13_hv_nmos w=40u l=0.5u ng=8     $ 4 units, 2 mA a side; flat, so the loads' drop holds hot
xmt2 e2 nbias vss vss sg13_hv_nmos w=40u l=0.5u ng=8

* Gilbert loads
xrlp vcc op vss rppd w=4u l=3.58u                        $ 250 ohm, 0.5 V at 2 mA keeps the quad's Vbc under 0.3 V
xrln vcc on vss rppd w=4u l=3.58u

* TIA with shunt feedback
xqt1 tp op te vss npn13G2 Nx=4
xqt2 tn on te vss npn13G2 Nx=4
xmte te ngain vss vss sg13_hv_nmos w=100u l=0.5u ng=20   $ 10 units, 5 mA at 27 C
xrcp vcc tp vss rppd w=4u l=1.42u                        $ 110 ohm, 0.58 to 0.63 V at 125 C
xrcn vcc tn vss rppd w=4u l=1.42u
xrfp tp op vss rppd w=2u l=3.19u                         $ 450 ohm transimpedance
xrfn tn on vss rppd w=2u l=3.19u

* loop followers and level shift
* The followers' collectors sit 0.2 V below vcc on vfol, so that the TIA's drop on hot fast silicon leaves them
* under 1.5 V. vfol carries the sum of both followers' currents, in which the f/2 swing cancels, so it has no bypass.
xrcfp vcc vfol vss rppd w=5u l=1u                     $ 66 ohm, the two in parallel drop 0.2 V at 6 mA
xrcfn vcc vfol vss rppd w=5u l=1u
xqf1 vfol tp fb_p vss npn13G2 Nx=4                    $ 3 mA, Nx=4 halves the intrinsic emitter resistance that moves with the HBT corner
xqf2 vfol tn fb_n vss npn13G2 Nx=4
xrsp fb_p fs_p vss rppd w=4u l=1.63u                   $ 113 ohm, 0.34 V at 3 mA keeps the loop pair's Vbc under 0.25 V
xrsn fb_n fs_n vss rppd w=4u l=1.63u
xcsp fb_p fs_p cap_cmim w=11.3u l=11.3u                $ 0.2 pF bypasses the level shift at f/2
xcsn fb_n fs_n cap_cmim w=11.3u l=11.3u
xmf1 fs_p nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=12    $ 6 units, 3 mA
xmf2 fs_n nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=12

* loop pair, drives the tuned port as a current so that the bank does not set the feedback factor
* Split tail with the emitters joined through xre, so the loop gain follows xre more than the HBTs, and an input
* offset only moves current between the sides. The sinks take ngain, whose rise with temperature makes up part of
* the tank's loss and the quad's softer switching at 125 C.
xqg1 tank_n fs_p ge1 vss npn13G2 Nx=4                  $ Nx=6 cut the HBT spread little and loaded the tank
xqg2 tank_p fs_n ge2 vss npn13G2 Nx=4
xre ge1 ge2 vss rppd w=6u l=0.65u                      $ 40 ohm, about 4x the pair's own 2/gm at 5 mA
xmg1 ge1 ngain vss vss sg13_hv_nmos w=100u l=0.5u ng=20    $ 10 units, 5 mA a side at 27 C
xmg2 ge2 ngain vss vss sg13_hv_nmos w=100u l=0.5u ng=20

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
xmob obias nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2    $ one unit
xcob vcc obias cap_cmim w=15u l=15u
xcap fb_p ap cap_cmim w=10u l=10u                        $ 150 fF from the loop follower, corner near 0.5 GHz with 2 kohm
xcan fb_n an cap_cmim w=10u l=10u
xrap obias ap vss rppd w=0.5u l=3.8u                     $ 2 kohm
xran obias an vss rppd w=0.5u l=3.8u
xqa1 ao_n ap at vss npn13G2 Nx=2
xqa2 ao_p an at vss npn13G2 Nx=2
xmat at nbias vss vss sg13_hv_nmos w=80u l=0.5u ng=16     $ 8 units, 4 mA
xrap2 vcc ao_p vss rppd w=4u l=1.45u                     $ 100 ohm, 0.8 Vpp differential when switched
xran2 vcc ao_n vss rppd w=4u l=1.45u

* output followers
xqe1 vcc ao_p out_p vss npn13G2 Nx=2
xqe2 vcc ao_n out_n vss npn13G2 Nx=2
xme1 out_p nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=12     $ 6 units, 3 mA
xme2 out_n nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=12

.ends regen
