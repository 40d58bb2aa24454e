# Hatrex datasheet

Hatrex divides a 76 to 82 GHz differential input by 16 and drives about 5 GHz into 100 fF per pin. It runs from
one 3.3 V supply at -40 to 125 °C on IHP SG13G2. The figures below come from the sign-off run whose table is in the
README (`.ci/run` on a clean clone), at the nominal trim code 8, because no trim search has picked a code yet. They
simulate the drawn regen and div2_fast from their extracted netlists (capacitance only) and inbuf, the spiral's
model, div2, outbuf and bias from their schematics. No figure is from the model, which is not built yet.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vcc | 3.135 | 3.3 | 3.465 | V |
| Junction temperature | -40 | 27 | 125 | °C |
| Trim pin high level | 1.08 | 1.2 | 1.32 | V |
| Input frequency | 76 | 79 | 82 | GHz |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vcc, vss | supply | 3.3 V ±5 % | One supply; the top cell holds 9.6 pF of MIM decoupling |
| in_p, in_n | input | any DC level, AC-coupled on chip | VCO input, 100 ohm differential termination |
| out_p, out_n | output | collector level, vcc - 0.1 to 0.5 V | Divided output, about 5 GHz, 100 fF per pin |
| trim0 to trim3 | input | 1.2 V CMOS | Trim code, trim0 is the LSB, code 8 is nominal, a higher code moves the band up |

## Characteristics at code 8 (regen and div2_fast extracted, other blocks schematic)

| Parameter | typical | slow_cold | slow_hot | fast_cold | Unit |
|---|---|---|---|---|---|
| Division ratio at 79 GHz, 400 mVpp | 16 | 16.0002 | 15.9999 | 16 | |
| Division ratio at 76 and 82 GHz, 400 mVpp | 16, 16 | 16, 16.0005 | 15.9999, 15.9998 | 16, 16.0002 | |
| Least input at 79 GHz | 102 | 180 | 227 | 47 | mVpp |
| Output swing into 100 fF | 652 | 637 | 618 | 681 | mVpp |
| Output duty cycle | 50.00 | 49.99 | 50.00 | 50.00 | % |
| Largest HBT collector-emitter voltage | 1.31 | 1.38 | 1.30 | 1.40 | V |
| Largest HBT collector-emitter voltage at 3.465 V | 1.32 | 1.40 | 1.32 | 1.40 | V |
| Supply current | 62.4 | | | | mA |
| Least phase margin of the bias loops | 61.7 | 63.3 | 64.5 | 57.1 | deg |
| Regen output with no input after the kick, code 0 | 0.07 | 0.08 | 0.05 | 0.08 | mVpp |
| Bias start-up after a 1 µs supply ramp | 3.7 | 4.8 | 4.4 | 2.5 | µs |

Over ten mismatch samples at typical the macro divides by 16 in every sample, with a duty cycle of 49.6 to 50.5 %.
The least input is measured by a six-step bisection on regen's envelope, confirmed by a counted run, so each figure
carries a step of about 8 mVpp.

## Input

The inputs are AC-coupled on chip through 1 pF, so the VCO may drive them at any DC level. The 2 x 48 ohm
termination gave an S11 of -10.6 dB at typical over 76 to 82 GHz in the first circuit's inbuf development bench
(.ac, schematic), -12.5 dB at fast_cold, and -9.7 and -8.8 dB at slow_cold and slow_hot. inbuf has not changed since.

## Trim

Code 8 is nominal and trim0 is the LSB. Each bit k switches a varactor group of 2^k units on the tank: with the bit
high its well line tune<k> stays at vcc and the group is at its least capacitance, so a higher code moves the band
up. The tank's resonance moves from 34.3 GHz at code 0 to 48.6 GHz at code 15 at typical (±17.2 %). It rises with
the code in each of ten mismatch samples, whose least step is 0.58 to 0.60 GHz (make regen-sweep, loop measurement,
extracted regen). The peak loop gain falls from code 0 to code 15 (±18 % at typical), which the plan's budget holds
to ±5 % (signoff/pending). The well lines settle within 154 ns after a code change with their real loads (bias
development bench, schematic). No trim search has picked a code yet, so every figure above is at code 8.

![Twice the tank resonance against trim code at each corner, extracted regen](regen_sweep.png)

## Layout

regen (174 x 126 µm) and div2_fast (82 x 54 µm) are drawn, and each passes DRC with zero errors, LVS and
capacitance-only extraction in its own configuration. The extraction gives no line inductance. The spiral stays
outside the drawn core as its modelled cell.

![regen layout](regen_layout.png) ![div2_fast layout](div2_fast_layout.png)
