# Hatrex datasheet

Hatrex divides a 76 to 82 GHz differential input by 16 and drives about 5 GHz into 100 fF per pin. It runs from
one 3.3 V supply at -40 to 125 °C on IHP SG13G2. A 4-bit trim word on pins centres the first stage's band on the
radar band: in production the receiver's own VCO drives the macro at 79 GHz and 300 mVpp, and the trim search
(rtl/trim_search.sv, clocked by the tester's 100 MHz reference) counts the output for each code and keeps the middle
of the longest run of codes that divide.

Every figure below is from one sign-off run, `signoff run signoff/hatrex.toml` in `.ci/run` on a clean clone of
commit 036f827 (the run named "the CI run" below), unless it names another run. Each says where it comes from:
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
| Input amplitude, differential, delivered into a matched 100 ohm load (the source's open-circuit voltage is twice this) | 250 | 400 | | mVpp |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vcc, vss | supply | 3.3 V ±5 % | One supply; the top cell holds 9.6 pF of MIM decoupling |
| in_p, in_n | input | any DC level, AC-coupled on chip | VCO input, 100 ohm differential termination |
| out_p, out_n | output | collector level, high at vcc and low about 0.3 V below it (102 ohm at 3 mA) | Divided output, about 5 GHz, 100 fF per pin |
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

## Characteristics at each corner

At the searched code of each corner, from the CI run (transistors unless marked):

| Figure | typical | slow_cold | slow_hot | fast_cold | Bench |
|---|---|---|---|---|---|
| Searched trim code | 7 | 7 | 7 | 8 | trim (model) |
| Least input at 79 GHz (mVpp) | 101.6 | 132.8 | 242.2 | 54.7 | sensitivity |
| Least input at 79 GHz, model (mVpp) | 93.3 | 123.7 | 231.1 | 50.5 | trim (model) |
| Output swing into 100 fF (mVpp) | 653 | 638 | 618 | 681 | divide |
| Output duty cycle (%) | 50.00 | 50.00 | 50.00 | 50.00 | divide |
| Supply current (mA) | 87.1 | 73.2 | 90.8 | 92.5 | divide |
| Largest HBT Vce (V) | 1.344 | 1.380 | 1.327 | 1.369 | divide |
| Bias start-up (µs) | 3.75 | 4.78 | 4.42 | 2.48 | startup |
| Settling after the 7 to 8 code step (ns) | 91.1 | 101.5 | 104.6 | 79.3 | trim |
| Highest input divided at 400 mVpp over the codes, model (GHz) | 116.6 | 110.5 | 102.2 | 120 or more (the search's range) | trim (model) |
| Loop gain G (K times H) at 79 GHz, 300 mVpp, code 8 | 2.54 | 1.89 | 1.20 | 4.47 | trim |
| Conversion gain K at 300 mVpp, 50 GHz over 110 GHz | 1.15 | 1.19 | 1.47 | 1.05 | trim |
| Spread of the peak loop gain over the 16 codes (±%) | 7.6 | 13.5 | 9.1 | 5.2 | trim |
| Worst centre error over tank shifts of ±1 bank step, model (GHz) | 1.42 | 2.49 | 2.14 | 3.06 | trim (model) |

The locked corners reach 125 °C only on slow silicon. At 125 °C and 3.465 V the largest Vce is 1.403 V on fast
silicon and 1.336 V on typical silicon, both at 76 GHz (bench breakdown in the CI run, at the codes searched at
fast_cold and typical). Over typical, slow and fast silicon at every crossing of -40, 27 and 125 °C with 3.135,
3.3 and 3.465 V it is 1.416 V at worst, on slow silicon at -40 °C and 3.465 V (make crossed, doc/crossed_corners.md).

## Input and supply

The inputs are AC-coupled on chip through 1 pF, so the VCO may drive them at any DC level. The 2 x 48 ohm
termination gave an S11 of -10.6 dB at typical over 76 to 82 GHz in the first circuit's inbuf development bench
(.ac, schematic), -12.5 dB at fast_cold, and -9.7 and -8.8 dB at slow_cold and slow_hot. Since the input followers
went from Nx=3 at 4 mA to Nx=6 at 11 mA, a development .ac of the new inbuf (schematic) gave -8.4 dB at 79 GHz at typical and
-6.3 dB at slow_hot, about 2 dB worse. Neither bench is part of CI, and the specification sets no S11 limit. The supply current at each corner is in the table above, from the divide
bench; the specification limits it at typical only.

## Trim

Code 8 is nominal and trim0 is the LSB. Each bit k switches a varactor group of 2^k units on the tank: with the bit
high its well line tune<k> stays at vcc and the group is at its least capacitance, so a higher code moves the band
up. The tank's resonance moves by about ±17 % from code 0 to code 15 (make regen-sweep, recorded with the spiral at
38 µm and the first gain chain, doc/regen_sweep.md, not rerun since). After the 7 to 8 code step, the carry of every bit, the well lines and regen's bias are
within 1 % of their step in 104.6 ns at worst, at slow_hot (trim bench in the CI run, transistors), well
inside the search's 2 µs wait.

The search on the model at each corner (trim bench in the CI run; make trim gave the same codes and wrote
trim/codes.spice):

| Corner | Searched code | Codes that divide 79 GHz at 300 mVpp | Band at 400 mVpp | Centre error | Least input at 79 GHz |
|---|---|---|---|---|---|
| typical | 7 | 0 to 14 | 61.8 to 93.8 GHz | 1.16 GHz | 93.3 mVpp |
| slow_cold | 7 | 1 to 12 | 67.0 to 90.4 GHz | 0.29 GHz | 123.7 mVpp |
| slow_hot | 7 | 4 to 9 | 69.6 to 86.6 GHz | 0.91 GHz | 231.1 mVpp |
| fast_cold | 8 | 0 to 15 (every code) | 55.2 to 104.6 GHz | 0.90 GHz | 50.5 mVpp |

The search takes 194.88 µs at every corner. Of the two middle codes of an even run it takes the upper one unless
the run touches code 0 alone, the rule with the least worst centre error over tank shifts of up to a bank step
(doc/middle_rule.md). slow_cold and slow_hot also run at one shared code, 7, searched on
slow silicon at 27 °C (make trim), as a die is trimmed once at the tester's temperature; both corners divide by 16
at 76 and 82 GHz at that code (transistors).

The searched centre lies within the specification's 1.5 GHz of 79 GHz at all four corners. Only the slow corners'
runs are bounded on both sides. At typical every code but code 15 divides 79 GHz at 300 mVpp, so the middle of codes
0 to 14 is taken and lands 1.16 GHz low, and at fast_cold every code divides, so the search returns code 8 and the
error is code 8's own offset. Both rest on where code 8 happens to sit, so a die whose tank lies a bank step off
can land up to 3.1 GHz off (row trim_shift_error, signoff/pending). The band at the searched code holds 76 to
82 GHz at 400 mVpp at every corner (transistors, rows band_76 and band_82).

![Least input against frequency at the searched code, each corner (model)](least_input.png)

![Band edges at 400 mVpp against code, searched code marked (model)](band_vs_code.png)

Both plots are from the trim bench's search logs in the CI run (tools/datasheet_plots.py, `make plots`). The
model's band search stops at 120 GHz, so the fast_cold upper edges drawn at 120 GHz lie at or above it.

## Model

The model divides while K(A, f) |H(f/2, code)| ≥ 1. H is regen's loop gain with the quad held switched, by .ac at all
16 codes; K is the quad's conversion gain under the LO, from 0.5 ns open-loop transients at 100 to 400 mVpp and 50
to 110 GHz. At typical K at 400 mVpp is 0.56 at 50 GHz, 0.56 at 79 GHz and 0.52 at 110 GHz; at slow_hot it is 0.52 at 50 GHz, 0.49 at 79 GHz and 0.39 at 110 GHz. Against the transistors at typical, code 8,
400 mVpp, the model's band runs from 61.83 to 93.85 GHz and the transistors' from 60.78 to 94.00 GHz (agree bench in
the CI run, code 7), 1.73 % apart at worst.

## Output

![Output at 79 GHz and 400 mVpp, typical (transistors)](output_79ghz.png)

The divide bench's output at typical in the CI run (tools/datasheet_plots.py): out_p - out_n into 100 fF per pin.

## Layout

regen (214 x 120 µm) and div2_fast (82 x 54 µm) are drawn, and each passes DRC with zero errors, LVS and
capacitance-only extraction in its own configuration. The extraction gives no line inductance. The spiral stays
outside the drawn core as its modelled cell.

![regen layout](regen_layout.png) ![div2_fast layout](div2_fast_layout.png)
