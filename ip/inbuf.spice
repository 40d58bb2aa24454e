* Hatrex input buffer
.subckt inbuf vcc vss in_p in_n lo_p lo_n nbias

* input coupling
* The pins are AC-coupled because the VCO's followers sit near vcc - 1 V, which would put the input followers past 1.5 V Vce.
xcouple_p in_p term_p cap_cmim w=26u l=26u ; 1 pF, -j2 ohm at 79 GHz, corner near 3 GHz
xcouple_n in_n term_n cap_cmim w=26u l=26u ; 1 pF, matches xcouple_p
xwire_in_p in_p vss cparasitic c=5f ; pin route
xwire_in_n in_n vss cparasitic c=5f ; pin route
xplate_p term_p vss cparasitic c=3f ; MIM bottom plate to substrate
xplate_n term_n vss cparasitic c=3f ; MIM bottom plate to substrate

* termination
* Each leg is 48 ohm rather than 50 to offset the follower's input capacitance, which dominates S11.
xterm_p term_p tap vss rppd w=8u l=1.2u ; 48 ohm, 8 um wide for low end resistance
xterm_n term_n tap vss rppd w=8u l=1.2u ; 48 ohm, matches xterm_p

* centre tap near vcc - 0.3 V
xtap_top vcc tap vss rppd w=1u l=3.6u ; 1.0 kohm, 0.3 V drop at 0.3 mA
xtap_bottom tap vss vss rppd w=1u l=38u ; 9.8 kohm
xtap_decouple vcc tap cap_cmim w=26u l=26u ; 1 pF, holds the tap against common-mode input

* emitter followers
xfollow_p vcc term_p lo_p vss npn13G2 Nx=6 ; 11 mA, 1.8 mA an emitter, holds the LO to 110 GHz at slow_hot
xfollow_n vcc term_n lo_n vss npn13G2 Nx=6 ; matches xfollow_p
xwire_lo_p lo_p vss cparasitic c=5f ; route to the regen quad
xwire_lo_n lo_n vss cparasitic c=5f ; route to the regen quad

* follower sinks
* The rppd in series hides the wide sink's drain capacitance from lo, which gains about 0.5 dB of S11 at the cost of 1.1 V of sink headroom.
xisolate_p lo_p sink_p vss rppd w=22u l=7.7u ; 100 ohm, 22 um wide for 11 mA
xisolate_n lo_n sink_n vss rppd w=22u l=7.7u ; 100 ohm, matches xisolate_p
xsink_p sink_p nbias vss vss sg13_hv_nmos w=220u l=0.5u ng=44 ad=41.8p as=45.9p pd=237u ps=266u ; 11 mA, 22 unit sinks
xsink_n sink_n nbias vss vss sg13_hv_nmos w=220u l=0.5u ng=44 ad=41.8p as=45.9p pd=237u ps=266u ; 11 mA, 22 unit sinks

.ends inbuf
