* Operating-point hint for the bias core at each corner (0 typical, 1 slow_cold, 2 slow_hot, 3 fast_cold, and 4 and
* 5 for slow_cold and slow_hot at their shared trim code). Without it ngspice finds no operating point for the macro
* in some mismatch samples, because the core's two amplifier loops and its start-up circuit leave Newton's method far
* from the solution. The values are the cell's own nominal operating point at each corner, with the core's
* self-heating on.
.param hint_corner = {corner_index == 4 ? 1 : corner_index == 5 ? 2 : corner_index}
.param hint_nbias = {hint_corner == 1 ? 1.25 : hint_corner == 2 ? 1.36 : hint_corner == 3 ? 1.15 : 1.24}
.param hint_ngain = {hint_corner == 1 ? 1.14 : hint_corner == 2 ? 1.77 : hint_corner == 3 ? 1.04 : 1.24}
.param hint_ptat = {hint_corner == 1 ? 2.10 : hint_corner == 2 ? 2.08 : hint_corner == 3 ? 2.52 : 2.30}
.param hint_ctat = {hint_corner == 1 ? 2.05 : hint_corner == 2 ? 2.21 : hint_corner == 3 ? 2.47 : 2.31}
.param hint_vbe = {hint_corner == 1 ? 0.775 : hint_corner == 2 ? 0.573 : hint_corner == 3 ? 0.768 : 0.690}
.param hint_core_e = {hint_corner == 1 ? 0.733 : hint_corner == 2 ? 0.499 : hint_corner == 3 ? 0.726 : 0.635}
.param hint_amp1 = {hint_corner == 1 ? 0.85 : hint_corner == 2 ? 0.83 : hint_corner == 3 ? 0.77 : 0.81}
.param hint_amp2 = {hint_corner == 1 ? 0.89 : hint_corner == 2 ? 0.74 : hint_corner == 3 ? 0.81 : 0.80}
.param hint_gain_diff = {hint_corner == 1 ? 3.02 : hint_corner == 2 ? 1.41 : hint_corner == 3 ? 3.34 : 2.30}
.nodeset v(xdut.nbias)={hint_nbias} v(xdut.ngain)={hint_ngain}
.nodeset v(xdut.xbias.ptat_gate)={hint_ptat} v(xdut.xbias.ctat_gate)={hint_ctat}
.nodeset v(xdut.xbias.core_a)={hint_vbe} v(xdut.xbias.core_b)={hint_vbe} v(xdut.xbias.ctat_node)={hint_vbe}
.nodeset v(xdut.xbias.core_e)={hint_core_e} v(xdut.xbias.amp1_out)={hint_amp1} v(xdut.xbias.amp2_out)={hint_amp2}
.nodeset v(xdut.xbias.gain_diff)={hint_gain_diff}
