# Crossed corners

The locked corners pair slow process with wcs passives and fast process with bcs, each at a fixed supply and
temperature. `make crossed` runs each block's shortest bench once at four corners that cross them (sweeps/crossed.toml):
the macro at 79 GHz and 400 mVpp (inbuf, regen, the dividers and outbuf), div2_fast alone, the bias cell's start-up,
and the stability bench. These runs are outside CI. The figures below are from that run, at code 8, on the schematic
with div2_fast extracted.

| Corner | Process, supply, temperature | Passives and HBTs |
|---|---|---|
| slow_cold_high_supply | ss, 3.465 V, -40 °C | res, cap and hbt wcs |
| fast_hot_low_supply | ff, 3.135 V, 125 °C | res, cap and hbt bcs |
| slow_passives_fast_hbt | tt, 3.3 V, 27 °C | res and cap wcs, hbt bcs |
| fast_passives_slow_hbt | tt, 3.3 V, 27 °C | res and cap bcs, hbt wcs |

| Figure | slow_cold_high_supply | fast_hot_low_supply | slow_passives_fast_hbt | fast_passives_slow_hbt | Limit |
|---|---|---|---|---|---|
| Macro division ratio at 79 GHz | 16 | 16 | 16 | 16 | 15.99 to 16.01 |
| Output swing (mVpp) | 653 | 650 | 644 | 664 | 300 or more |
| Duty cycle (%) | 50.00 | 50.00 | 50.00 | 50.00 | 45 to 55 |
| Largest HBT Vce (V) | 1.40 | 1.45 | 1.31 | 1.34 | 1.5 or less |
| Supply current (mA) | 54.6 | 83.7 | 58.6 | 69.3 | |
| div2_fast alone, ratio | 2 | 2 | 2 | 2 | 1.99 to 2.01 |
| Bias start-up (µs) | 3.7 | 2.8 | 4.1 | 3.4 | 10 or less |
| Least bias loop margin (deg) | 63.3 | 59.4 | 63.3 | 59.9 | 45 or more |
| Regen output with no input (mVpp) | 0.10 | 0.07 | 0.09 | 0.09 | 10 or less |

Every block works and every figure meets its limit at the crossed corners, so no case was added as a row. The
tightest figure is the largest Vce at fast_hot_low_supply, 1.45 V, where ngain is at its highest (1.23 mA a unit) and
regen's tank swings 1.2 Vpp. The TIA loop gain stays below 0 dB at every crossed corner, as at the locked ones. The
least input was not measured at the crossed corners.
