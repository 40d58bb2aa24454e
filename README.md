# Hatrex

Hatrex is a divide-by-16 prescaler hard macro on IHP SG13G2 for a 77 to 81 GHz short-range automotive radar
receiver. It takes the VCO's differential output from 76 to 82 GHz and hands the PLL's phase detector a
differential signal near 5 GHz. The first stage is a regenerative (Miller) divider whose RF port is tuned by a
centre-tapped spiral and a switched varactor bank, followed by three static ECL dividers and an output buffer. A
bias cell sets every tail current, and a 4-bit trim word on pins switches the bank, so that the regenerative
stage's band can be centred on 79 GHz die by die.

```
make divide     # the macro at 79 GHz and 400 mVpp, typical corner, with its figures
make test       # unit tests, then signoff run on every configuration in signoff/, then the pending list
```

Input amplitudes are differential peak-to-peak voltages delivered into the matched 100 ohm differential load. The
source's open-circuit voltage is twice that, so a 400 mVpp input is a source set to 800 mVpp open-circuit behind 50
ohm per side.

Both commands need the machine's own tools: `signoff` (the project's sign-off command), ngspice 45 with the
IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module as `$PYTHON_EXE` (for the layouts), Icarus
Verilog (iverilog, vvp) for the model and the trim logic, Yosys with read_slang, OpenROAD, KLayout and the OpenROAD
flow scripts under `$FLOW_HOME` for the logic's flow, Python 3 with pytest, and GNU make. `.ci/run` installs the
packages, checks that the tools are there, and runs `make test`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending with its reason.

## Block diagram

```
 in_p/n ──► inbuf ══► regen ──────────► div2_fast ──► div2 ──► div2 ──q──► outbuf ──► out_p/n
 76-82 GHz  1 pF MIM  Miller /2           38-41 GHz     19-20.5   9.5-10.3     4.75-5.13 GHz
            100 Ω     Gilbert, TIA, EF,   ECL /2        ECL /2    ECL /2       into 100 fF
            rppd, EF  loop pair, output   (drawn)
                      amplifier (drawn)
                       │ tank: spiral + nMOS varactor bank
 trim0..3 ──► bias ──► tune0..3 (bank)   ngain (regen gain stages, about T²)   nbias (every other sink)
```

## Results

The table below is spec/table.md of `signoff run signoff/hatrex.toml` from `.ci/run` on a clean clone of commit
036f827, which ended SIGNOFF OPEN: every item that failed stands in signoff/pending. Every transistor figure
simulates the drawn regen and div2_fast from their extracted netlists (capacitance only, parallel MOS fingers
merged; see Drawn core) and inbuf, the spiral's model, div2, outbuf and bias from their schematics, each corner at
the code that the trim search picked there (trim/codes.spice). signoff marks a row "met on the schematic" while any
listed block is a schematic, so every "met" row below holds on that mixed netlist. The model rows come from the trim
bench at each corner. In the same run signoff/regen.toml and signoff/div2_fast.toml gave SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divides by 16 at 79 GHz and 400 mVpp, typical (transistors) | at least 15.99, at most 16.01 | 16 |  | typical | 16 | 16 | met on the schematic |
| Divides by 16 at 79 GHz and 400 mVpp (transistors, extracted core) | at least 15.99, at most 16.01 | 16 |  | slow_hot | 16 | 16 | met on the schematic |
| Divides by 16 at 76 GHz and 400 mVpp (transistors, extracted core) | at least 15.99, at most 16.01 | 16 |  | typical | 16 | 16 | met on the schematic |
| Divides by 16 at 82 GHz and 400 mVpp (transistors, extracted core) | at least 15.99, at most 16.01 | 16 |  | slow_hot | 16 | 16 | met on the schematic |
| Minimum differential input for division by 16 at 79 GHz (transistors, extracted core) | at most 250 | 242.19 | mVpp | slow_hot | 54.688 | 242.19 | met on the schematic |
| Differential output swing into 100 fF (transistors) | at least 300 | 617.92 | mVpp | slow_hot | 617.92 | 681.43 | met on the schematic |
| Output duty cycle (transistors) | at least 45, at most 55 | 50.002 | % | slow_hot | 49.998 | 50.002 | met on the schematic |
| Output duty cycle over mismatch at typical (transistors) | at least 45, at most 55 | 49.591 | % | typical sample 3 | 49.591 | 50.397 | met on the schematic |
| Largest HBT collector-emitter voltage (transistors) | at most 1.5 | 1.3805 | V | slow_cold | 1.3274 | 1.3805 | met on the schematic |
| Largest HBT collector-emitter voltage at 3.465 V (transistors) | at most 1.5 | 1.4145 | V | slow_cold vdd=3.465 | 1.361 | 1.4145 | met on the schematic |
| Supply current at the trimmed code, typical (transistors) | at most 120 | 87.052 | mA | typical | 87.052 | 87.052 | met on the schematic |
| Phase margin of the transimpedance stage's shunt-feedback loop (transistors) | at least 45 | 111.1 | deg | slow_hot | 111.1 | 126.2 | met on the schematic |
| Least phase margin of the bias cell's amplifier loops (transistors) | at least 45 | 57.12 | deg | fast_cold | 57.12 | 64.55 | met on the schematic |
| Regenerative stage output with no input after a kick, at the trim code of highest loop gain (transistors) | at most 10 | 0.04767 | mVpp | fast_cold | 0.02805 | 0.04767 | met on the schematic |
| Bias start-up from a supply ramp to within 1% of its final tail current (transistors) | at most 10 | 4.7814 | us | slow_cold | 2.4849 | 4.7814 | met on the schematic |
| Distance of the picked code's band centre at 400 mVpp from 79 GHz (model) | at most 1.5 | 1.1613 | GHz | typical | 0.2879 | 1.1613 | met on the schematic |
| Trim search duration (model and logic) | at most 200 | 194.88 | us | typical | 194.88 | 194.88 | met on the schematic |
| The transistor benches run at the code that the search picked (1 when they do) | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| Band centre at 400 mVpp before trim, at code 8 (model, reported) | no limit | 79.55 | GHz | typical | 79.55 | 80.429 | measured on the schematic (stretch) |
| Model against transistor band edges at 400 mVpp, typical | at most 3 | 1.73 | % | typical | 1.73 | 1.73 | met on the schematic |
| Highest input frequency divided at 400 mVpp over the trim codes (model) | at least 88 | 102.23 | GHz | slow_hot | 102.23 | 120 | met on the schematic (stretch) |
| Failed checks of the self-checking trim bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 2.7834 | ns | typical | 2.7834 | 2.7834 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1048 | ns | typical | 0.1048 | 0.1048 | met |
| Routing and DRC violations after detailed routing | at most 0 | 0 |  | typical | 0 | 0 | met |
| Timing derate applied in the flow | at least 5 | 5 | % | typical | 5 | 5 | met |
| Divides by 16 at 79 GHz and 400 mVpp over mismatch at typical (transistors) | at least 15.99, at most 16.01 | 16 |  | typical sample 6 | 16 | 16 | met on the schematic |
| Divides by 16 at 79 GHz and 250 mVpp at slow_hot over mismatch (transistors) | at least 15.99, at most 16.01 | 0 |  | slow_hot ain=0.25 sample 3 | 0 | 18.645 | missed on the schematic |
| Divides by 16 at 76 GHz and 400 mVpp at -40 and 125 C, typical process, at the typical corner's code (transistors) | at least 15.99, at most 16.01 | 16 |  | typical temp=-40 | 16 | 16 | met on the schematic |
| Divides by 16 at 82 GHz and 400 mVpp at -40 and 125 C, typical process, at the typical corner's code (transistors) | at least 15.99, at most 16.01 | 16 |  | typical temp=-40 | 16 | 16 | met on the schematic |
| Regen's bank wells and gain bias within 1 % of their step after the 7 to 8 code step (transistors) | at most 1000 | 104.6 | ns | slow_hot | 79.34 | 104.6 | met on the schematic |
| The run of codes that divide 79 GHz at 300 mVpp is bounded on both sides, so the search centres it (model) | at least 1 | 0 |  | typical | 0 | 1 | missed on the schematic |
| Signed offset of the picked code's band centre at 400 mVpp from 79 GHz (model) | at least -1, at most 1 | -1.1613 | GHz | typical | -1.1613 | 0.9031 | missed on the schematic |
| Divides by 16 at 76 GHz and 400 mVpp at slow_cold, at the shared slow-silicon code (transistors) | at least 15.99, at most 16.01 | 16 |  | slow_cold corner_index=4 | 16 | 16 | met on the schematic |
| Divides by 16 at 82 GHz and 400 mVpp at slow_cold, at the shared slow-silicon code (transistors) | at least 15.99, at most 16.01 | 16 |  | slow_cold corner_index=4 | 16 | 16 | met on the schematic |
| Divides by 16 at 76 GHz and 400 mVpp at slow_hot, at the shared slow-silicon code (transistors) | at least 15.99, at most 16.01 | 16 |  | slow_hot corner_index=5 | 16 | 16 | met on the schematic |
| Divides by 16 at 82 GHz and 400 mVpp at slow_hot, at the shared slow-silicon code (transistors) | at least 15.99, at most 16.01 | 16 |  | slow_hot corner_index=5 | 16 | 16 | met on the schematic |
| Spread of regen's peak loop gain with the quad held switched across the 16 codes, half the range over the mean (transistors, trim bench) | at most 5 | 13.53 | % | slow_cold | 5.244 | 13.53 | missed on the schematic |
| Quad's conversion gain at 300 mVpp, 50 GHz over 110 GHz (transistors, trim bench) | at most 1.3 | 1.469 |  | slow_hot | 1.051 | 1.469 | missed on the schematic |
| Largest distance from 79 GHz of the searched code's band centre at 400 mVpp over tank shifts of -1 to +1 bank step (model) | at most 1.5 | 3.059 | GHz | fast_cold | 1.422 | 3.059 | missed on the schematic |
| Largest HBT collector-emitter voltage at 76 GHz, fast process at 125 C (transistors) | at most 1.5 | 1.4029 | V | fast_cold temp=125 vdd=3.465 | 1.3754 | 1.4029 | met on the schematic |
| Largest HBT collector-emitter voltage at 79 GHz, fast process at 125 C (transistors) | at most 1.5 | 1.3996 | V | fast_cold temp=125 vdd=3.465 | 1.3872 | 1.3996 | met on the schematic |
| Largest HBT collector-emitter voltage at 76 GHz, typical process at 125 C (transistors) | at most 1.5 | 1.3357 | V | typical temp=125 vdd=3.465 | 1.327 | 1.3357 | met on the schematic |
| Largest HBT collector-emitter voltage at 79 GHz, typical process at 125 C (transistors) | at most 1.5 | 1.333 | V | typical temp=125 vdd=3.465 | 1.3239 | 1.333 | met on the schematic |

Per corner, the least input at 79 GHz is 101.6, 132.8, 242.2, 54.7 mVpp (typical, slow_cold, slow_hot, fast_cold),
and the output swing 653, 638, 618, 681 mVpp. doc/datasheet.md has these and the trim search's results per corner.
The trim search's centre lies within 1.5 GHz of 79 GHz at all four corners. At 250 mVpp at slow_hot one of the five
mismatch samples divides, because the loop gain there has little margin (signoff/pending). The TIA's own loop gain
peaks at 3.1 to 5.7 dB, with 111 to 126 degrees of phase margin. At fast_cold the supply is already 3.465 V, so both
Vce rows take the same run there. At 125 °C the largest Vce is 1.403 V on fast silicon and 1.336 V on typical
silicon, both at 3.465 V and 76 GHz (bench breakdown), and over typical, slow and fast silicon at every crossing of
supply and temperature it is 1.416 V at worst (make crossed, doc/crossed_corners.md). The no-input row runs at the
code of highest peak loop gain on the extracted regen, code 0 at three corners and code 3 at fast_cold. The whole
`.ci/run` took 22.3 minutes on the 8-core machine on a clean clone of commit 036f827: the spec check 10.9 minutes
and the fault check 10.7, against the 30 that the specification aims at. Every bench run took under a third of its
bench's minutes, the longest the agree bench's 6.6 minutes, so CI still lands on a machine twice as slow
(doc/run_times.md has each bench's runs and the levers).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vcc, vss | supply | 3.3 V ±5 % | One supply; the top cell holds 9.6 pF of MIM decoupling |
| in_p, in_n | input | any DC level, AC-coupled on chip | VCO input, 76 to 82 GHz, 100 ohm differential termination |
| out_p, out_n | output | collector level, high at vcc and low about 0.3 V below it (102 ohm at 3 mA) | Divided output, about 5 GHz, drives 100 fF per pin |
| trim0 to trim3 | input | 1.2 V CMOS (1.08 to 1.32 V) | Trim code, trim0 is the LSB, code 8 is nominal |

## Design

The regenerative stage (ip/regen.spice) is a Gilbert cell whose output current goes into a shunt-feedback
transimpedance stage. Emitter followers and a level shift drive a loop pair, whose collectors feed current into the
tuned port, where the RF pair's bases sit on a centre-tapped spiral (ip/spiral.spice). Because the loop pair drives
the tank as a current, the varactor bank does not change the feedback factor. The RF pair and the loop pair each
take a split tail with a resistor between their emitters, so their gain follows that resistor more than the HBTs'
own emitter resistance, which the HBT corners move by about a quarter, and the loop pair tolerates the DC offset of
the stages before it. On the drawn regen the peak loop gain spreads ±5 to ±13 % across the codes (doc/design_notes.md,
signoff/pending). The divided output is taken through an AC-coupled amplifier, so the loop's own DC offset never
reaches the first static divider's clock.

The tank's trim is a binary-weighted bank of inversion-mode nMOS varactors (sg13_hv_nmos on the kit's RF card), 11,
22, 44 and 88 single-finger devices on each side, with gates on the tank and source and drain on the line tune<k>.
With trim bit k high, the bias cell leaves tune<k> at vcc and that group at its least capacitance. With the bit
low, it pulls tune<k> near vss and the group inverts. So a higher code moves the band up. The kit's own differential
varactor (sg13_hv_svaricap) was the first choice, but its model stops ngspice's transient at several temperatures
(doc/design_notes.md).

The TIA and the loop pair take their tails from ngain, which rises about as T² (a PTAT current plus a clipped
PTAT-minus-CTAT term), because the quad's conversion gain falls as 1/T at a fixed LO amplitude and the tank's Q falls
hot. The degenerated RF pair and every other tail take the temperature-flat nbias, so the Gilbert loads' drop and
the swings across rppd loads hold over temperature. Because ngain, the TIA's drop and regen's swing are largest on
fast silicon at 125 °C, the loop followers' collectors sit on vfol, 0.2 V below vcc, to keep them within 1.5 V.

The static dividers (ip/div2_fast.spice, ip/div2.spice) are ECL master-slave latches with rppd loads. The output
buffer (ip/outbuf.spice) is a differential pair driven from the last divider's collector-level output. The input
buffer (ip/inbuf.spice) has 1 pF MIM coupling capacitors, a 2 x 48 ohm rppd termination to a decoupled centre tap
near vcc - 0.3 V, and emitter followers into regen's LO port. The bias cell (ip/bias.spice) has a PTAT core with
start-up, a bandgap-referred output (nbias), the ngain output and the four well drivers of the bank.

Every HBT stays within 1.5 V collector-emitter. Every current sink is an nMOS device, and sinks whose drain can rise
above 1.2 V are sg13_hv_nmos. No product netlist sets a device parameter for the simulator's sake: the HBTs keep
the kit's self-heating, and the latch loads are equal.

The trim search (rtl/trim_search.sv) runs from the production tester's 100 MHz clock. It steps the codes 0 to 15,
lets each settle for 200 cycles, opens a 1,000-cycle (10 µs) count window and takes the tester's count of out_p
edges. A count within the tolerance input of the expected 49,375 (79 GHz) passes. It keeps the longest run of
passing codes and puts out its middle. Of the two middle codes of an even run it takes the upper one, unless the
run touches code 0 alone (doc/middle_rule.md), and the whole search takes 19,488 cycles (194.88 µs). The tolerance is an
input, because the VCO runs open loop during the search. The trim bench sets it to 494 counts (1 %). It must stay
near 1 %, because a stalled regen leaves the static dividers running free close to f/16 at slow_hot, and a wider
tolerance would pass such a code as dividing.

The real-number model (model/hatrex_model.sv) maps the input frequency f, amplitude A and code to the output. regen
divides while K(A, f) |H(f/2, code)| ≥ 1, where H is regen's loop gain with the quad held switched (Tian's method,
.ac at all 16 codes) and K the quad's conversion gain under the LO (the f/2 tone across the Gilbert outputs with the
RF pair driven at f/2 and its loop cut, over the same tone with the quad held switched, from 0.5 ns transients at 100
to 400 mVpp and 50 to 110 GHz). While it divides the output toggles at f/16; after a code change it stays still for
the settling time that the trim bench measures on the macro. The trim bench (tools/trim.py) writes these
parameters at each corner and then runs the search, the model and the tester's counter in Icarus at 79 GHz and
300 mVpp (benches/trim/search_tb.sv). `make trim` writes the picked codes to trim/codes.spice, which every
transistor bench reads by corner_index.

## Drawn core

regen and div2_fast are drawn by short klayout.db scripts (layout/regen.py, layout/div2_fast.py) with the kit's
PCells, with mirror-symmetric pairs and a short symmetric feedback path. `make` writes their GDS to build/gds/. Each
has its own configuration of kind analog (signoff/regen.toml, signoff/div2_fast.toml) with one row on the block
alone, and passes DRC, LVS and extraction there. The extraction gives wiring capacitance only, with no line
inductance and no wire resistance. `make` then takes Magic's netlist from `signoff extract` and writes each set of
parallel MOS fingers that share their nets and parameters as one instance with m set to their count
(tools/merge_parallel.py, build/extracted/*_merged.spice); nets and wiring capacitances stay as extracted. Each drawn
cell names that netlist as its extracted netlist, and signoff matches it against the schematic. In
signoff/hatrex.toml both blocks carry their layout, so every locked row simulates their extracted netlists, and
their schematics carry no estimated wire loads. The extracted varactors keep the kit's RF card (rfmode=1) and carry
pre_layout=0, so their overlap and fringe capacitance come from the extraction. The spiral stays outside the drawn
core as its modelled cell, sized for the extracted regen (doc/design_notes.md).

![div2_fast layout](doc/div2_fast_layout.png) ![regen layout](doc/regen_layout.png)

## Verification

Each bench is a plain ngspice deck under benches/, run through `signoff` at the four locked corners, and every macro
deck includes the shared bench benches/include/macro.spice: a 50 ohm source at a VCO follower's DC level, the trim
pins from vdig through 1 kohm at the code of trim/codes.spice, 100 fF loads, the bias core's operating-point hint
and the kick (benches/include/kick.spice). Division is judged on regen's own tank envelope between two late windows
after the kick, and the ÷16 count of the output confirms it (tools/judge.py). The envelope rule's numbers are
defined once, in benches/include/envelope.spice, which the decks and the judge both read. The macro's transients
step at 0.5 ps at most, 25 points per 79 GHz period, with ngspice's charge tolerance at 1e-13 C (signoff/hatrex.toml);
doc/run_times.md compares their figures with finer steps. The largest
collector-emitter voltage is taken over every HBT of the macro, from a list that tools/vce_measures.py generates
from the netlists (benches/include/vce.inc).

| Bench | What runs | Rows |
|---|---|---|
| divide | Macro at 79 GHz, 400 mVpp, trimmed code; once a corner, once at 3.465 V, 10 mismatch samples at typical; at 250 mVpp, 5 mismatch samples at slow_hot | function_typical, function, function_mismatch, swing, duty, duty_mismatch, vce, vce_high_supply, current, least_input_mismatch |
| breakdown | Macro at 76 and 79 GHz, 400 mVpp, largest Vce of every HBT; fast_cold's process at 125 °C and 3.135 and 3.465 V, typical's at 125 °C and 3.3 and 3.465 V, each at its corner's searched code | vce_hot_fast_76, vce_hot_fast_79, vce_hot_typical_76, vce_hot_typical_79 |
| band | Macro at 76 and 82 GHz, 400 mVpp; at typical also at -40 and 125 °C | band_76, band_82, band_76_temperature, band_82_temperature |
| sensitivity | Macro, six-step bisection on regen's envelope, then one long run at the result, raised a step at a time (up to four) while it does not count 16 | sensitivity |
| stability | The plain deck benches/stability.sp (macro with no input after the kick, at the code of highest peak loop gain, code 0 at three corners and code 3 at fast_cold), then the TIA and bias loop gains by Tian's method (.ac on the macro bench, each loop cut in a copy of the netlist) | tia_stability, bias_stability, no_input |
| startup | Bias cell with its gate and well loads, 1 µs supply ramp | startup |
| trim | Command (tools/trim.py): H by .ac at all 16 codes, K from 0.5 ns open-loop transients, the 7 to 8 code step on the macro (benches/settling.sp), then the search, model and counter in Icarus, and the search again on the model with the tank shifted by -1 to +1 bank step in tenths (benches/trim/shift_tb.sv). Where ngspice needs over 2,000 iterations for the operating point, the later decks start from the first one's as .nodeset lines | trim_centre, trim_time, trim_code_used, trim_spread, stretch_88, loop_settling, trim_run_bounded, trim_run_lean, loop_gain_across_codes, conversion_slope, trim_shift_error |
| agree | Command (tools/agree.py) at typical: the model's band edges at 400 mVpp from its own characterisation (K at 400 mVpp only), then the closed-loop band edges on the macro at the searched code, by bisection started within 1.2 GHz of the model's edges (edges to under 0.6 GHz) | agree |
| logic | Command (benches/logic/run.sh): the self-checking trim search bench around the model (14 cases) and the reset test, in Icarus | logic_bench, logic_reset |
| flow | Command (tools/flow.py): the kit's stock OpenROAD flow on rtl/trim_search.sv at 100 MHz, then OpenSTA at the slow and fast Liberty corners one at a time with a 5 % derate | flow_setup, flow_hold, flow_route, flow_derate |
| toggle (div2_fast.toml) | div2_fast alone at 39.5 GHz from emitter followers into its next stage's clock pairs, from uic | toggle |
| regen (regen.toml) | regen alone at 79 GHz, 400 mVpp, from emitter followers | regen |

The planted faults are patches that `signoff` applies to a copy. In signoff/hatrex.toml:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/regen_lo_same_phase.patch | An LO coupling capacitor of regen on the wrong quad base, in schematic and layout alike, so LVS still matches | function_typical, extracted netlist |
| tests/faults/div2_slave_same_clock.patch | div2's slave latch clocked the same way round as its master | function_typical |
| tests/faults/tune_bit_order.patch | The well lines tune0 and tune3 swapped between the bias cell and regen | trim_centre (model); not yet counted as caught, because trim_centre fails at slow_hot without it (signoff/pending) |
| tests/faults/window_early.patch | The count window closes one cycle early | logic_bench |

In signoff/regen.toml a broken feedback contact in the regen layout is caught by LVS
(tests/faults/regen_feedback_contact.patch).

`make regen-sweep` measures regen's tank (resonance, loaded Q and loop gain at every code by .ac, every corner, and
the bank's steps over ten mismatch samples) and its band (edges at 300 and 400 mVpp at codes 0, 8 and 15, least input
at 79 GHz and at the band centre, every corner and at -40 and 125 °C). Its results are in doc/regen_sweep.md.
`make regen-families` runs the same loop measurement at 27 °C and 3.3 V with one device family moved at a time
(HBTs, resistors and capacitors at wcs and bcs, MOS at ss and ff, sweeps/families.toml) and writes
doc/regen_families.md. `make middle-rule` takes make trim's parameter files, shifts each corner's tank by -1 to +1
bank step in tenths, runs the search on the model at each shift and applies each candidate middle rule to its pass
map (doc/middle_rule.md).
`make crossed` runs each block's shortest bench at crossed corners (doc/crossed_corners.md).

## Documents

| File | Contents |
|---|---|
| doc/datasheet.md | Operating conditions and characteristics at each corner |
| doc/design_review.rst | Findings of the plan's review, each with its fix and the run that covers it |
| doc/design_notes.md | Design failures met on the way, with cause and fix |
| doc/regen_sweep.md | Regen's tank and band against the tank and trim budgets (make regen-sweep) |
| doc/crossed_corners.md | Each block's shortest bench at the crossed corners (make crossed) |
| doc/regen_families.md | Regen's loop gain with one device family moved at a time (make regen-families) |
| doc/middle_rule.md | The search's middle rule against tank shifts at each corner (make middle-rule) |
| doc/run_times.md | Measured wall time of each bench run |
| signoff/pending | Every row not met and every part not built, with its reason |
