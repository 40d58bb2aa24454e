# Crossed corners

The locked corners pair slow process with wcs passives and fast process with bcs, each at a fixed supply and
temperature. `make crossed` runs each block's shortest bench once at four corners that cross them (sweeps/crossed.toml):
the macro at 79 GHz and 400 mVpp (inbuf, regen, the dividers and outbuf), div2_fast alone, the bias cell's start-up,
and the stability bench. These runs are outside CI. The figures below are from that run (signoff sim on
sweeps/crossed.toml, the four benches), at code 8, with regen and div2_fast extracted and the other blocks as
schematics.

| Corner | Process, supply, temperature | Passives and HBTs |
|---|---|---|
| slow_cold_high_supply | ss, 3.465 V, -40 °C | res, cap and hbt wcs |
| fast_hot_low_supply | ff, 3.135 V, 125 °C | res, cap and hbt bcs |
| slow_passives_fast_hbt | tt, 3.3 V, 27 °C | res and cap wcs, hbt bcs |
| fast_passives_slow_hbt | tt, 3.3 V, 27 °C | res and cap bcs, hbt wcs |

| Figure | slow_cold_high_supply | fast_hot_low_supply | slow_passives_fast_hbt | fast_passives_slow_hbt | Limit |
|---|---|---|---|---|---|
| Macro division ratio at 79 GHz | 16 | 16 | 16 | 16 | 15.99 to 16.01 |
| Regen tank (mVpp) | 183 | 939 | 457 | 259 | |
| Output swing (mVpp) | 652 | 649 | 643 | 663 | 300 or more |
| Duty cycle (%) | 50.00 | 50.00 | 50.00 | 50.00 | 45 to 55 |
| Largest HBT Vce (V) | 1.40 | 1.36 | 1.29 | 1.33 | 1.5 or less |
| Supply current (mA) | 54.3 | 80.3 | 57.0 | 68.9 | |
| div2_fast alone, ratio | 2 | 2 | 2 | 2 | 1.99 to 2.01 |
| div2_fast alone, largest Vce (V) | 1.42 | 1.20 | 1.35 | 1.31 | 1.5 or less |
| Bias start-up (µs) | 3.7 | 2.8 | 4.1 | 3.4 | 10 or less |
| Least bias loop margin (deg) | 63.3 | 59.4 | 63.3 | 59.9 | 45 or more |
| Regen output with no input, code 0 (mVpp) | 0.08 | 0.06 | 0.07 | 0.08 | 10 or less |

Every block works and every figure meets its limit at the crossed corners, so no case was added as a row. The
tightest figures are the largest Vce, 1.42 V in div2_fast's own bench and 1.40 V in the macro, both at
slow_cold_high_supply, and regen's smallest tank, 183 mVpp, at the same corner. The TIA loop gain stays below 0 dB at
every crossed corner (-1.3 dB at fast_hot_low_supply), as at the locked ones. The least input was not measured at
the crossed corners. An earlier run of the same benches with regen's schematic also passed everywhere; its tightest
figure was a Vce of 1.45 V at fast_hot_low_supply.
