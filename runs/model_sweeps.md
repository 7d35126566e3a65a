# Model sweeps, 2026-12-22 20:50 UTC

Made by `make model-sweeps` (scripts/model_sweeps.py). The model bench ran at tt over temperature:

    signoff sim signoff/pocal.toml model --corner tt --at temp=-40,-10,27,55,85 --out build/model_sweeps/sim

and the model's sweeps (model/model_sweeps.sv, Icarus) ran on the parameters that each of those runs measured. Every figure below comes from the model.

## Trim code map at tt, 27 C

VOUT at 1.6 V and 1 mA for each code, from the ladder's block run.

| code | VOUT (V) | step (mV) |
|---|---|---|
| 00000 | 0.56218 |  |
| 00001 | 0.56436 | 2.177 |
| 00010 | 0.56655 | 2.194 |
| 00011 | 0.56877 | 2.212 |
| 00100 | 0.57099 | 2.229 |
| 00101 | 0.57324 | 2.246 |
| 00110 | 0.57550 | 2.264 |
| 00111 | 0.57779 | 2.282 |
| 01000 | 0.58009 | 2.300 |
| 01001 | 0.58241 | 2.319 |
| 01010 | 0.58474 | 2.337 |
| 01011 | 0.58710 | 2.356 |
| 01100 | 0.58947 | 2.375 |
| 01101 | 0.59187 | 2.394 |
| 01110 | 0.59428 | 2.414 |
| 01111 | 0.59672 | 2.434 |
| 10000 | 0.59917 | 2.454 |
| 10001 | 0.60164 | 2.474 |
| 10010 | 0.60414 | 2.495 |
| 10011 | 0.60665 | 2.515 |
| 10100 | 0.60919 | 2.536 |
| 10101 | 0.61175 | 2.558 |
| 10110 | 0.61433 | 2.579 |
| 10111 | 0.61693 | 2.601 |
| 11000 | 0.61955 | 2.623 |
| 11001 | 0.62220 | 2.646 |
| 11010 | 0.62486 | 2.668 |
| 11011 | 0.62756 | 2.691 |
| 11100 | 0.63027 | 2.714 |
| 11101 | 0.63301 | 2.738 |
| 11110 | 0.63577 | 2.762 |
| 11111 | 0.63856 | 2.786 |

Span 76.37 mV, mean step (LSB) 2.464 mV.

## Trim search over comparator offsets

1000 comparator offsets drawn from a normal distribution of 0.615 mV sigma (kit matching constant of the preamp pair and the latch), fixed seed 1; the search at 1.6 V, 1 mA, tt, 27 C with the designed +1.16 mV threshold.

Without offset the search ends on code 10000. Searches that end more than 4 mV from 0.600 V: 0 of 1000. Worst error 3.284 mV.

## VOUT over temperature

Code 10000 (trimmed at 27 C) held, worst and least VOUT over rail 1.4 to 1.8 V and load 0 to 5 mA, tt, with the parameters measured at each temperature.

| temperature (C) | least VOUT (V) | greatest VOUT (V) | worst error (mV) |
|---|---|---|---|
| -40 | 0.59653 | 0.60027 | 3.47 |
| -10 | 0.59689 | 0.60065 | 3.11 |
| 27 | 0.59719 | 0.60113 | 2.81 |
| 55 | 0.59732 | 0.60165 | 2.68 |
| 85 | 0.59738 | 0.60262 | 2.62 |
