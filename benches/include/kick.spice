* kick, 15 uA for 20 ps differentially into regen's Gilbert outputs, about 1 mV across them
ikick xdut.xregen.on xdut.xregen.op pulse(0 15u 10p 2p 2p 20p)
