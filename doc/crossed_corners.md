# Crossed corners

The locked corners pair slow process with wcs passives and fast process with bcs, each at a fixed supply and
temperature, and reach 125 °C only on slow silicon. `make crossed` runs each block's shortest bench at four corners
that cross them (sweeps/crossed.toml): the macro at 79 GHz and 400 mVpp (inbuf, regen, the dividers and outbuf),
div2_fast alone, the bias cell's start-up, and the stability bench. It also runs the breakdown bench, the macro at
76 and 79 GHz with the largest Vce of every HBT, on typical, slow and fast silicon at every crossing of -40, 27 and
125 °C with 3.135, 3.3 and 3.465 V. These runs are outside CI. The figures below are from `make crossed` on the
netlists and layout of commit ee1f192, with regen and div2_fast extracted and the other blocks as
schematics. Each corner runs at the searched code of the locked corner whose process it shares: code 7 on typical
and slow silicon and code 8 on fast silicon.

| Corner | Process, supply, temperature | Passives and HBTs |
|---|---|---|
| slow_cold_high_supply | ss, 3.465 V, -40 °C | res, cap and hbt wcs |
| fast_hot_low_supply | ff, 3.135 V, 125 °C | res, cap and hbt bcs |
| slow_passives_fast_hbt | tt, 3.3 V, 27 °C | res and cap wcs, hbt bcs |
| fast_passives_slow_hbt | tt, 3.3 V, 27 °C | res and cap bcs, hbt wcs |

| Figure | slow_cold_high_supply | fast_hot_low_supply | slow_passives_fast_hbt | fast_passives_slow_hbt | Limit |
|---|---|---|---|---|---|
| Macro division ratio at 79 GHz | 16 | 16 | 16 | 16 | 15.99 to 16.01 |
| Regen tank (mVpp) | 614 | 1067 | 919 | 638 | |
| Output swing (mVpp) | 653 | 649 | 643 | 664 | 300 or more |
| Duty cycle (%) | 50.00 | 50.00 | 50.00 | 50.00 | 45 to 55 |
| Largest HBT Vce (V) | 1.41 | 1.39 | 1.30 | 1.40 | 1.5 or less |
| Supply current (mA) | 75.2 | 111.8 | 79.7 | 95.9 | |
| div2_fast alone, ratio | 2 | 2 | 2 | 2 | 1.99 to 2.01 |
| div2_fast alone, largest Vce (V) | 1.42 | 1.20 | 1.35 | 1.31 | 1.5 or less |
| Bias start-up (µs) | 3.7 | 2.8 | 4.1 | 3.4 | 10 or less |
| Least bias loop margin (deg) | 63.3 | 59.4 | 63.3 | 59.9 | 45 or more |
| TIA loop phase margin (deg) | 125.2 | 103.3 | 109.9 | 126.0 | 45 or more |
| Regen output with no input (mVpp) | 0.05 | 0.03 | 0.04 | 0.05 | 10 or less |

The no-input run takes code 3 on fast silicon and code 0 elsewhere, the codes of highest peak loop gain. The TIA's
own loop gain peaks at 3.1 to 7.5 dB, highest at fast_hot_low_supply.

Largest HBT Vce over the whole 4 ns transient, at 76 GHz and at 79 GHz (V), breakdown bench. The macro divides by
16 at both frequencies in all 27 runs.

| Silicon, temperature | 3.135 V | 3.3 V | 3.465 V |
|---|---|---|---|
| typical, -40 °C | 1.357, 1.357 | 1.373, 1.374 | 1.390, 1.391 |
| typical, 27 °C | 1.328, 1.327 | 1.345, 1.344 | 1.363, 1.361 |
| typical, 125 °C | 1.316, 1.313 | 1.327, 1.324 | 1.336, 1.333 |
| slow, -40 °C | 1.382, 1.381 | 1.399, 1.398 | 1.416, 1.415 |
| slow, 27 °C | 1.364, 1.362 | 1.382, 1.380 | 1.400, 1.397 |
| slow, 125 °C | 1.330, 1.327 | 1.350, 1.347 | 1.369, 1.366 |
| fast, -40 °C | 1.363, 1.358 | 1.367, 1.363 | 1.373, 1.369 |
| fast, 27 °C | 1.319, 1.308 | 1.324, 1.317 | 1.331, 1.334 |
| fast, 125 °C | 1.375, 1.387 | 1.392, 1.398 | 1.403, 1.400 |

Every block works and every figure meets its limit at these corners. The tightest figures are the largest Vce,
1.42 V in div2_fast's own bench at slow_cold_high_supply and 1.416 V in the macro on slow silicon at -40 °C and
3.465 V. The least input was not measured at the crossed corners.
