# Model sweeps, 2026-12-22 03:30 UTC

Made by `make model-sweeps` (scripts/model_sweeps.py). The model bench ran at tt over temperature:

    signoff sim signoff/pocal.toml model --corner tt --at temp=-40,-10,27,55,85 --out build/model_sweeps/sim

and the model's sweeps (model/model_sweeps.sv, Icarus) ran on the parameters that each of those runs measured. Every figure below comes from the model.

## Trim code map at tt, 27 C

VOUT at 1.6 V and 1 mA for each code, from the ladder's block run.

| code | VOUT (V) | step (mV) |
|---|---|---|
| 00000 | 0.55915 |  |
| 00001 | 0.56132 | 2.166 |
| 00010 | 0.56350 | 2.183 |
| 00011 | 0.56570 | 2.200 |
| 00100 | 0.56792 | 2.217 |
| 00101 | 0.57015 | 2.234 |
| 00110 | 0.57241 | 2.252 |
| 00111 | 0.57468 | 2.270 |
| 01000 | 0.57696 | 2.288 |
| 01001 | 0.57927 | 2.306 |
| 01010 | 0.58159 | 2.325 |
| 01011 | 0.58394 | 2.343 |
| 01100 | 0.58630 | 2.362 |
| 01101 | 0.58868 | 2.382 |
| 01110 | 0.59108 | 2.401 |
| 01111 | 0.59350 | 2.421 |
| 10000 | 0.59594 | 2.440 |
| 10001 | 0.59841 | 2.461 |
| 10010 | 0.60089 | 2.481 |
| 10011 | 0.60339 | 2.502 |
| 10100 | 0.60591 | 2.523 |
| 10101 | 0.60845 | 2.544 |
| 10110 | 0.61102 | 2.565 |
| 10111 | 0.61361 | 2.587 |
| 11000 | 0.61622 | 2.609 |
| 11001 | 0.61885 | 2.631 |
| 11010 | 0.62150 | 2.654 |
| 11011 | 0.62418 | 2.677 |
| 11100 | 0.62688 | 2.700 |
| 11101 | 0.62960 | 2.723 |
| 11110 | 0.63235 | 2.747 |
| 11111 | 0.63512 | 2.771 |

Span 75.96 mV, mean step (LSB) 2.450 mV.

## Trim search over comparator offsets

1000 comparator offsets drawn from a normal distribution of 0.615 mV sigma (kit matching constant of the preamp pair and the latch), fixed seed 1; the search at 1.6 V, 1 mA, tt, 27 C with the designed +1.16 mV threshold.

Without offset the search ends on code 10010. Searches that end more than 4 mV from 0.600 V: 0 of 1000. Worst error 1.595 mV.

## VOUT over temperature

Code 10010 (trimmed at 27 C) held, worst and least VOUT over rail 1.4 to 1.8 V and load 0 to 5 mA, tt, with the parameters measured at each temperature.

| temperature (C) | least VOUT (V) | greatest VOUT (V) | worst error (mV) |
|---|---|---|---|
| -40 | 0.59871 | 0.60246 | 2.46 |
| -10 | 0.59881 | 0.60249 | 2.49 |
| 27 | 0.59882 | 0.60250 | 2.50 |
| 55 | 0.59874 | 0.60254 | 2.54 |
| 85 | 0.59858 | 0.60275 | 2.75 |
