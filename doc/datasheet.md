# Hatrex datasheet

Hatrex divides a 76 to 82 GHz differential input by 16 and drives about 5 GHz into 100 fF per pin. It runs from
one 3.3 V supply at -40 to 125 °C on IHP SG13G2. A 4-bit trim word on pins centres the first stage's band on the
radar band: in production the receiver's own VCO drives the macro at 79 GHz and 300 mVpp, and the trim search
(rtl/trim_search.sv, clocked by the tester's 100 MHz reference) counts the output for each code and keeps the middle
of the longest run of codes that divide.

Every figure below is from one sign-off run, `signoff run signoff/hatrex.toml` in `.ci/run` on a clean clone of
commit 4df674a (the run named "the CI run" below), unless it names another run. Each says where it comes from:
"model" is the real-number model (model/hatrex_model.sv) with the parameters that the trim bench made at that
corner; "transistors" is ngspice on the macro, with the drawn regen and div2_fast from their extracted netlists
(capacitance only) and inbuf, the spiral's model, div2, outbuf and bias from their schematics. The corners are
typical (27 °C, 3.3 V), slow_cold (slow process, -40 °C, 3.135 V), slow_hot (slow process, 125 °C, 3.135 V) and
fast_cold (fast process, -40 °C, 3.465 V), each at its searched trim code.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vcc | 3.135 | 3.3 | 3.465 | V |
| Junction temperature | -40 | 27 | 125 | °C |
| Trim pin high level | 1.08 | 1.2 | 1.32 | V |
| Input frequency | 76 | 79 | 82 | GHz |
| Input amplitude, differential from 50 ohm per side | 250 | 400 | | mVpp |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vcc, vss | supply | 3.3 V ±5 % | One supply; the top cell holds 9.6 pF of MIM decoupling |
| in_p, in_n | input | any DC level, AC-coupled on chip | VCO input, 100 ohm differential termination |
| out_p, out_n | output | collector level, vcc - 0.1 to 0.5 V | Divided output, about 5 GHz, 100 fF per pin |
| trim0 to trim3 | input | 1.2 V CMOS | Trim code, trim0 is the LSB, code 8 is nominal, a higher code moves the band up |

## Specification

Every locked row of the specification and every project row, from the CI run. Every transistor row simulates the
drawn regen and div2_fast from their extracted netlists; the rows that the specification asks of the extracted core
say so in their names. signoff writes "on the schematic" while any block of the macro is simulated from its
schematic, as inbuf, div2, outbuf and bias are. Rows not met stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divides by 16 at 79 GHz and 400 mVpp, typical (transistors) | at least 15.99, at most 16.01 | 16 |  | typical | 16 | 16 | met on the schematic |
| Divides by 16 at 79 GHz and 400 mVpp (transistors, extracted core) | at least 15.99, at most 16.01 | 16 |  | slow_hot | 16 | 16 | met on the schematic |
| Divides by 16 at 76 GHz and 400 mVpp (transistors, extracted core) | at least 15.99, at most 16.01 | 16 |  | slow_hot | 16 | 16 | met on the schematic |
| Divides by 16 at 82 GHz and 400 mVpp (transistors, extracted core) | at least 15.99, at most 16.01 | 16 |  | slow_hot | 16 | 16 | met on the schematic |
| Minimum differential input for division by 16 at 79 GHz (transistors, extracted core) | at most 250 | 242.19 | mVpp | slow_hot | 54.688 | 242.19 | met on the schematic |
| Differential output swing into 100 fF (transistors) | at least 300 | 617.32 | mVpp | slow_hot | 617.32 | 680.88 | met on the schematic |
| Output duty cycle (transistors) | at least 45, at most 55 | 50.002 | % | slow_hot | 49.998 | 50.002 | met on the schematic |
| Output duty cycle over mismatch at typical (transistors) | at least 45, at most 55 | 50.491 | % | typical sample 10 | 49.584 | 50.491 | met on the schematic |
| Largest HBT collector-emitter voltage (transistors) | at most 1.5 | 1.396 | V | fast_cold | 1.294 | 1.396 | met on the schematic |
| Largest HBT collector-emitter voltage at 3.465 V (transistors) | at most 1.5 | 1.4005 | V | slow_cold vdd=3.465 | 1.3132 | 1.4005 | met on the schematic |
| Supply current at the trimmed code, typical (transistors) | at most 120 | 62.371 | mA | typical | 62.371 | 62.371 | met on the schematic |
| Phase margin of the transimpedance stage's shunt-feedback loop (transistors) | at least 45 | 180 | deg | typical | 180 | 180 | met on the schematic |
| Least phase margin of the bias cell's amplifier loops (transistors) | at least 45 | 57.11 | deg | fast_cold | 57.11 | 64.54 | met on the schematic |
| Regenerative stage output with no input after a kick, at the trim code of highest loop gain (transistors) | at most 10 | 0.08277 | mVpp | fast_cold | 0.04725 | 0.08277 | met on the schematic |
| Bias start-up from a supply ramp to within 1% of its final tail current (transistors) | at most 10 | 4.7814 | us | slow_cold | 2.4849 | 4.7814 | met on the schematic |
| Distance of the picked code's band centre at 400 mVpp from 79 GHz (model) | at most 1.5 | 4.4059 | GHz | slow_hot | 0.6063 | 4.4059 | missed on the schematic |
| Trim search duration (model and logic) | at most 200 | 194.88 | us | typical | 194.88 | 194.88 | met on the schematic |
| The transistor benches run at the code that the search picked (1 when they do) | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| Band centre at 400 mVpp before trim, at code 8 (model, reported) | no limit | 78.394 | GHz | typical | 76.198 | 81.054 | measured on the schematic (stretch) |
| Model against transistor band edges at 400 mVpp, typical | at most 3 | 0.252 | % | typical | 0.252 | 0.252 | met on the schematic |
| Highest input frequency divided at 400 mVpp over the trim codes (model) | at least 88 | 97.757 | GHz | slow_hot | 97.757 | 120 | met on the schematic (stretch) |
| Failed checks of the self-checking trim bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 2.7834 | ns | typical | 2.7834 | 2.7834 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1048 | ns | typical | 0.1048 | 0.1048 | met |
| Routing and DRC violations after detailed routing | at most 0 | 0 |  | typical | 0 | 0 | met |
| Timing derate applied in the flow | at least 5 | 5 | % | typical | 5 | 5 | met |
| Divides by 16 at 79 GHz and 400 mVpp over mismatch at typical (transistors) | at least 15.99, at most 16.01 | 16 |  | typical sample 2 | 16 | 16 | met on the schematic |
| Divides by 16 at 79 GHz and 250 mVpp at slow_hot over mismatch (transistors) | at least 15.99, at most 16.01 | 0 |  | slow_hot ain=0.25 sample 1 | 0 | 16.089 | missed on the schematic |
| Divides by 16 at 76 GHz and 400 mVpp at -40 and 125 C, typical process, at the typical corner's code (transistors) | at least 15.99, at most 16.01 | 16 |  | typical temp=-40 | 16 | 16 | met on the schematic |
| Divides by 16 at 82 GHz and 400 mVpp at -40 and 125 C, typical process, at the typical corner's code (transistors) | at least 15.99, at most 16.01 | 16 |  | typical temp=125 | 16 | 16 | met on the schematic |
| Regen's bank wells and gain bias within 1 % of their step after the 7 to 8 code step (transistors) | at most 1000 | 107.2 | ns | slow_hot | 80.7 | 107.2 | met on the schematic |
| The run of codes that divide 79 GHz at 300 mVpp is bounded on both sides, so the search centres it (model) | at least 1 | 0 |  | typical | 0 | 1 | missed on the schematic |
| Signed offset of the picked code's band centre at 400 mVpp from 79 GHz (model) | at least -1, at most 1 | -4.4059 | GHz | slow_hot | -4.4059 | 1.1598 | missed on the schematic |
| Divides by 16 at 76 GHz and 400 mVpp at slow_cold, at the shared slow-silicon code (transistors) | at least 15.99, at most 16.01 | 16 |  | slow_cold corner_index=4 | 16 | 16 | met on the schematic |
| Divides by 16 at 82 GHz and 400 mVpp at slow_cold, at the shared slow-silicon code (transistors) | at least 15.99, at most 16.01 | 16 |  | slow_cold corner_index=4 | 16 | 16 | met on the schematic |
| Divides by 16 at 76 GHz and 400 mVpp at slow_hot, at the shared slow-silicon code (transistors) | at least 15.99, at most 16.01 | 16 |  | slow_hot corner_index=5 | 16 | 16 | met on the schematic |
| Divides by 16 at 82 GHz and 400 mVpp at slow_hot, at the shared slow-silicon code (transistors) | at least 15.99, at most 16.01 | 16 |  | slow_hot corner_index=5 | 16 | 16 | met on the schematic |
| Spread of regen's peak loop gain with the quad held switched across the 16 codes, half the range over the mean (transistors, trim bench) | at most 5 | 24.08 | % | slow_cold | 13.39 | 24.08 | missed on the schematic |
| Quad's conversion gain at 300 mVpp, 50 GHz over 110 GHz (transistors, trim bench) | at most 1.3 | 1.96 |  | slow_hot | 0.9611 | 1.96 | missed on the schematic |
| Largest distance from 79 GHz of the searched code's band centre at 400 mVpp over tank shifts of -1 to +1 bank step (model) | at most 1.5 | 5.862 | GHz | slow_hot | 2.237 | 5.862 | missed on the schematic |

## Characteristics at each corner

At the searched code of each corner, from the CI run (transistors unless marked):

| Figure | typical | slow_cold | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|
| Searched trim code | 8 | 6 | 7 | 8 | trim (model) |
| Least input at 79 GHz (mVpp) | 109.4 | 171.9 | 242.2 | 54.7 | sensitivity |
| Least input at 79 GHz, model (mVpp) | 103.0 | 162.2 | 231.6 | 49.0 | trim (model) |
| Output swing into 100 fF (mVpp) | 652 | 637 | 617 | 681 | divide |
| Output duty cycle (%) | 50.00 | 50.00 | 50.00 | 50.00 | divide |
| Supply current (mA) | 62.4 | 53.0 | 65.3 | 66.7 | divide |
| Largest HBT Vce (V) | 1.308 | 1.379 | 1.294 | 1.396 | divide |
| Bias start-up (µs) | 3.75 | 4.78 | 4.42 | 2.48 | startup |
| Settling after the 7 to 8 code step (ns) | 92.8 | 103.2 | 107.2 | 80.7 | trim |
| Highest input divided at 400 mVpp over the codes, model (GHz) | 114.6 | 103.7 | 97.8 | 120 or more (the search's range) | trim (model) |
| Loop gain G (K times H) at 79 GHz, 300 mVpp, code 8 | 2.39 | 1.32 | 1.23 | 3.99 | trim |
| Conversion gain K at 300 mVpp, 50 GHz over 110 GHz | 1.22 | 1.18 | 1.96 | 0.96 | trim |
| Spread of the peak loop gain over the 16 codes (±%) | 17.8 | 24.1 | 20.5 | 13.4 | trim |
| Worst centre error over tank shifts of ±1 bank step, model (GHz) | 2.26 | 2.24 | 5.86 | 3.13 | trim (model) |

## Input and supply

The inputs are AC-coupled on chip through 1 pF, so the VCO may drive them at any DC level. The 2 x 48 ohm
termination gave an S11 of -10.6 dB at typical over 76 to 82 GHz in the first circuit's inbuf development bench
(.ac, schematic), -12.5 dB at fast_cold, and -9.7 and -8.8 dB at slow_cold and slow_hot. That bench is not part of
CI, and inbuf has not changed since. The supply current at each corner is in the table above, from the divide
bench; the specification limits it at typical only.

## Trim

Code 8 is nominal and trim0 is the LSB. Each bit k switches a varactor group of 2^k units on the tank: with the bit
high its well line tune<k> stays at vcc and the group is at its least capacitance, so a higher code moves the band
up. The tank's resonance moves by about ±17 % from code 0 to code 15 (make regen-sweep, recorded with the spiral at
38 µm, doc/regen_sweep.md). After the 7 to 8 code step, the carry of every bit, the well lines and regen's bias are
within 1 % of their step in 107.2 ns at worst, at slow_hot (trim bench in the CI run, transistors), well
inside the search's 2 µs wait.

The search on the model at each corner (trim bench in the CI run; make trim gave the same codes and wrote
trim/codes.spice):

| Corner | Searched code | Codes that divide 79 GHz at 300 mVpp | Band at 400 mVpp | Centre error | Least input at 79 GHz |
|---|---|---|---|---|---|
| typical | 8 | 0 to 15 (every code) | 59.6 to 97.2 GHz | 0.61 GHz | 103.0 mVpp |
| slow_cold | 6 | 2 to 10 | 68.6 to 86.8 GHz | 1.31 GHz | 162.2 mVpp |
| slow_hot | 7 | 3 to 10 | 61.6 to 87.6 GHz | 4.41 GHz | 231.6 mVpp |
| fast_cold | 8 | 0 to 15 (every code) | 53.8 to 106.5 GHz | 1.16 GHz | 49.0 mVpp |

The search takes 194.88 µs at every corner. Of the two middle codes of an even run it takes the upper one unless
the run touches code 0 alone, the rule with the least worst centre error over tank shifts of up to a bank step
(doc/middle_rule.md). slow_cold and slow_hot also run at one shared code, 6, searched on
slow silicon at 27 °C (make trim), as a die is trimmed once at the tester's temperature; both corners divide by 16
at 76 and 82 GHz at that code (transistors).

The trim does not meet the specification's 1.5 GHz at slow_hot. There the codes that divide 79 GHz at 300 mVpp run
from 3 to 10, and the upper middle code 7 has its band at 400 mVpp from 61.6 to 87.6 GHz (model): the bands at
300 mVpp are 11 to 18 GHz wide, the resonance steps grow with the code, the loop gain falls by ±20.5 % across the
codes and the quad's conversion gain falls by 1.96 times from 50 to 110 GHz at 125 °C (doc/design_notes.md). The band at the searched code still holds 76 to 82 GHz at 400 mVpp at
every corner (transistors, rows band_76 and band_82). At typical and fast_cold every code divides 79 GHz at
300 mVpp, so the search returns code 8 and the error is code 8's own offset.

![Least input against frequency at the searched code, each corner (model)](least_input.png)

![Band edges at 400 mVpp against code, searched code marked (model)](band_vs_code.png)

Both plots are from the trim bench's search logs in the CI run (tools/datasheet_plots.py, `make plots`). The
model's band search stops at 120 GHz, so the fast_cold upper edges drawn at 120 GHz lie at or above it.

## Model

The model divides while K(A, f) |H(f/2, code)| ≥ 1. H is regen's loop gain with the quad held switched, by .ac at all
16 codes; K is the quad's conversion gain under the LO, from 0.5 ns open-loop transients at 100 to 400 mVpp and 50
to 110 GHz. At typical K at 400 mVpp is 0.56 at 50 GHz, 0.55 at 79 GHz and 0.50 at 110 GHz; at slow_hot it is 0.44 at 50 GHz, 0.34 at 79 GHz and 0.24 at 110 GHz. Against the transistors at typical, code 8,
400 mVpp, the model's band runs from 59.63 to 97.16 GHz and the transistors' from 59.48 to 97.01 GHz (agree bench in
the CI run), 0.252 % apart at worst.

## Output

![Output at 79 GHz and 400 mVpp, typical (transistors)](output_79ghz.png)

The divide bench's output at typical in the CI run (tools/datasheet_plots.py): out_p - out_n into 100 fF per pin.

## Layout

regen (174 x 126 µm) and div2_fast (82 x 54 µm) are drawn, and each passes DRC with zero errors, LVS and
capacitance-only extraction in its own configuration. The extraction gives no line inductance. The spiral stays
outside the drawn core as its modelled cell.

![regen layout](regen_layout.png) ![div2_fast layout](div2_fast_layout.png)
