# Hatrex datasheet

Hatrex divides a 76 to 82 GHz differential input by 16 and drives about 5 GHz into 100 fF per pin. It runs from
one 3.3 V supply at -40 to 125 °C on IHP SG13G2. A 4-bit trim word on pins centres the first stage's band on the
radar band: in production the receiver's own VCO drives the macro at 79 GHz and 300 mVpp, and the trim search
(rtl/trim_search.sv, clocked by the tester's 100 MHz reference) counts the output for each code and keeps the middle
of the longest run of codes that divide.

Every figure below is from the sign-off run whose table is in the README (`.ci/run` on a clean clone), unless it
names another run. Each says where it comes from: "model" is the real-number model (model/hatrex_model.sv) with the
parameters that the trim bench made at that corner; "transistors" is ngspice on the macro, with the drawn regen and
div2_fast from their extracted netlists (capacitance only) and inbuf, the spiral's model, div2, outbuf and bias from
their schematics.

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

Every locked row, with its limit, worst value, corner and source, is the results table in the README, from the
sign-off run of this tree.

## Input and supply

The inputs are AC-coupled on chip through 1 pF, so the VCO may drive them at any DC level. The 2 x 48 ohm
termination gave an S11 of -10.6 dB at typical over 76 to 82 GHz in the first circuit's inbuf development bench
(.ac, schematic), -12.5 dB at fast_cold, and -9.7 and -8.8 dB at slow_cold and slow_hot. That bench is not part of
CI, and inbuf has not changed since. The supply current at typical at code 8 is 62.4 mA (transistors);
the specification limits it at typical only, and the other corners are not reported by the sign-off run.

## Trim

Code 8 is nominal and trim0 is the LSB. Each bit k switches a varactor group of 2^k units on the tank: with the bit
high its well line tune<k> stays at vcc and the group is at its least capacitance, so a higher code moves the band
up. The tank's resonance moves by about ±17 % from code 0 to code 15 (make regen-sweep, recorded with the spiral at
38 µm, doc/regen_sweep.md). After the 7 to 8 code step, the carry of every bit, the well lines and regen's bias are
within 1 % of their step in 107.2 ns at worst, at slow_hot (trim bench, make trim, transistors), well inside the search's 2 µs wait.

| Corner | Searched code | Band centre at 400 mVpp | Centre error | Run bounded | Least input at 79 GHz | Source |
|---|---|---|---|---|---|---|
| typical | 8 | 78.39 GHz | 0.61 GHz | no, every code divides | 103.0 mVpp | model, make trim |
| slow_cold | 6 | 77.69 GHz | 1.31 GHz | yes, codes 2 to 11 | 162.0 mVpp | model, trim bench on the same netlist during design |
| slow_hot | 6 | 73.10 GHz | 5.90 GHz | yes, codes 3 to 10 | 229.0 mVpp | model, make trim |
| fast_cold | 8 | 80.16 GHz | 1.16 GHz | no, every code divides | 49.1 mVpp | model, trim bench on the same netlist during design |

slow_cold and slow_hot also run at one shared code, 5, searched on slow silicon at 27 °C (make trim), as a die is
trimmed once at the tester's temperature; both corners divide by 16 at 76 and 82 GHz at that code (transistors).

The trim does not meet the specification's 1.5 GHz at slow_hot. There the codes that divide 79 GHz at 300 mVpp run
from 3 to 10, and the middle code 6 has its band at 400 mVpp from 59.9 to 86.4 GHz (model), because the resonance
steps grow with the code and the quad's conversion gain falls by 1.9 times from 50 to 110 GHz at 125 °C. The band
at the searched code still holds 76 to 82 GHz at 400 mVpp at every corner (transistors). At typical and fast_cold
every code divides 79 GHz at 300 mVpp, so the search returns code 8 and the error is code 8's own offset.

## Model

The model divides while K(A, f) |H(f/2, code)| ≥ 1. H is regen's loop gain with the quad held switched, by .ac at all
16 codes; K is the quad's conversion gain under the LO, from 0.5 ns open-loop transients at 100 to 400 mVpp and 50 to
110 GHz. At typical K at 400 mVpp is 0.56 at 50 GHz and 0.50 at 110 GHz; at slow_hot it is 0.44 and 0.24. Against
the transistors at typical, code 8, 400 mVpp, the model's band runs from 59.63 to 97.16 GHz (trim bench, make trim) and the transistors' from 59.67 to 96.78 GHz
(agree bench's bisection, run during design), 0.07 and 0.39 % apart.

## Layout

regen (174 x 126 µm) and div2_fast (82 x 54 µm) are drawn, and each passes DRC with zero errors, LVS and
capacitance-only extraction in its own configuration. The extraction gives no line inductance. The spiral stays
outside the drawn core as its modelled cell.

![regen layout](regen_layout.png) ![div2_fast layout](div2_fast_layout.png)
