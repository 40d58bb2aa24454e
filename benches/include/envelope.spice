* Envelope rule of division, read by the decks (.csparam) and by tools/judge.py
* Regen divides when its late envelope keeps 95% of the earlier one at five times the kick or more, or when it
* grows by 10% whatever its size, because near the threshold it takes nanoseconds to grow from the kick.
.csparam envelope_hold = 0.95
.csparam envelope_floor = 0.005
.csparam envelope_grow = 1.1
.csparam envelope_window = 0.25e-9
.csparam envelope_span = 0.75e-9
