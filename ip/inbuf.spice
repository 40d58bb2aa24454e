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
* The followers drive a capacitive load, so their input shows a negative conductance that lifts each leg above its
* resistor. 44 ohm legs bring the port back near 50 ohm with the Nx=4 followers; the follower's own capacitance still sets S11.
xterm_p term_p tap vss rppd w=8u l=1.08u ; 44 ohm, 8 um wide for low end resistance
xterm_n term_n tap vss rppd w=8u l=1.08u ; 44 ohm, matches xterm_p

* centre tap near vcc - 0.3 V
xtap_top vcc tap vss rppd w=1u l=3.6u ; 1.0 kohm, 0.3 V drop at 0.3 mA
xtap_bottom tap vss vss rppd w=1u l=38u ; 9.8 kohm
xtap_decouple vcc tap cap_cmim w=26u l=26u ; 1 pF, holds the tap against common-mode input

* emitter followers
xfollow_p vcc term_p lo_p vss npn13G2 Nx=4 ; 8 mA at 2 mA an emitter, near peak fT at 125 C; larger Nx loads the port
xfollow_n vcc term_n lo_n vss npn13G2 Nx=4 ; matches xfollow_p
xwire_lo_p lo_p vss cparasitic c=5f ; route to the regen quad
xwire_lo_n lo_n vss cparasitic c=5f ; route to the regen quad

* follower sinks
* At 79 GHz and above the rppd in series is the follower's main resistive load, because the sink's drain
* capacitance shorts its far end. 150 ohm keeps that load light and still leaves about 0.75 V on the sink at the slow corners.
xisolate_p lo_p sink_p vss rppd w=10u l=5.49u ; 150 ohm, 10 um wide for 8 mA
xisolate_n lo_n sink_n vss rppd w=10u l=5.49u ; 150 ohm, matches xisolate_p
xsink_p sink_p nbias vss vss sg13_hv_nmos w=160u l=0.5u ng=32 ad=30.4p as=31.9p pd=172.16u ps=182.76u ; 8 mA, sixteen unit sinks
xsink_n sink_n nbias vss vss sg13_hv_nmos w=160u l=0.5u ng=32 ad=30.4p as=31.9p pd=172.16u ps=182.76u ; 8 mA, sixteen unit sinks

.ends inbuf
