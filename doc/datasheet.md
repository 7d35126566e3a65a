# POCAL: PZT harvester and trimmed 0.600 V regulator

POCAL is a SKY130 hard macro that powers the radio of a machine-monitoring sensor node from a
vibrating PZT bending beam. An active full-wave rectifier (a negative-voltage converter and an
active diode) charges an off-chip store of 22 µF to between 1.4 and 1.8 V, and a PMOS
regulator with a 5-bit trimmed feedback ladder holds VOUT at 0.600 V ±10 mV from 0 to 5 mA
and −40 to 85 °C. The pass device is driven as a 200:1 current mirror of a degenerated driver
transistor, so the loop's second-stage transconductance follows the load up to a cap set by
the degeneration resistor. The trim code is found at test by a successive-approximation
search (`trim_sar`) that compares VOUT with a voltage forced by the tester.

The rectifier switches are 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5); every other device
is a 1.8 V device. The error amplifier and the trim ladder are drawn (Magic); the other cells
are schematics.

## Pins

| pin | type | range | function |
|---|---|---|---|
| BP, BN | analog in | ±3 V open circuit | beam terminals; only 5 V devices touch them |
| VSTORE | supply | 1.4 to 1.8 V in regulation, 0 at cold start | rectifier output and supply of every other block and of the logic; 22 µF off-chip, shunt-limited at 1.8 V |
| VSS | ground | | substrate ground |
| VOUT | analog out | 0.600 V, 0 to 5 mA | regulator output; 1 µF off-chip, ESR 10 to 100 mΩ |
| VREF | analog in | 0.5 V | reference from the chip; drives the amplifier's gate only |
| VTRIM | analog in | 0.600 V | target forced by the tester during trim; drives the trim comparator's gate only |
| TRIM_EN | digital in | VSTORE levels | high: trim comparator on and search running; low: code held |
| TRIM_CLK | digital in | VSTORE levels, 100 kHz | trim clock from the tester |
| RST_N | digital in | VSTORE levels | asynchronous reset, active low: TRIM_CODE = 10000, TRIM_DONE low |
| TRIM_DONE | digital out | VSTORE levels | high once the search has set all five bits |
| TRIM_CODE[4:0] | digital out | VSTORE levels | present trim code; VOUT rises with the code |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| Store voltage VSTORE (regulating) | 1.4 | 1.6 | 1.8 | V |
| Ambient temperature | −40 | 27 | 85 | °C |
| Load current | 0 | | 5 | mA |
| Output capacitor | | 1 | | µF |
| Output capacitor ESR | 10 | | 100 | mΩ |
| VREF | | 0.500 | | V |
| Beam drive (current source across 26.5 nF) | | 241 µA peak, 483.5 Hz | | |

## Electrical characteristics

The figures come from `signoff run signoff/pocal.toml` on 2026-12-22, typed from that run's
`spec/values.csv` (labelled by reading each record). Min and max are over the three corners
(tt, ss_cold, ff_hot) and, where a row has them, ten mismatch samples at each; typ is tt (the
median sample where there are samples). Each bench sweeps its own conditions inside a corner,
so a corner's figure is already the worst of that sweep. Source: T is a transistor simulation
of the schematic cells with the `ea` and `ladder` extracted from their layouts (capacitance
only); M is the real-number model; F is the stock OpenROAD flow; L is logic simulation
(Icarus).

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| VOUT error after trim, \|VOUT − 0.600 V\| | trim at 27 °C, 1.6 V, 1 mA; then 0 to 5 mA, 1.4 to 1.8 V, −40 to 85 °C | 2.00 | 2.94 | 4.22 | mV | T (`reg`, 30 samples) |
| VOUT error in the whole chain | beam drive, store from 1.6 V, 20 µA, 22 ms, logic co-simulated | 0.30 | 1.91 | 1.91 | mV | T (`chain`) |
| Store rise over the chain's beam run | 22 ms from 1.6 V, 20 µA | 8.6 | 27.2 | 35.3 | mV | T (`chain`) |
| VOUT against load, 0 to 5 mA | 1.6 V, trimmed code | | −2.8 | | mV | T (`model` bench, tt) |
| Phase margin | 0.1 to 5 mA, ESR 10 and 100 mΩ, codes 00000, 10000, 11111, −40 to 85 °C | 46.96 | 49.36 | 52.98 | ° | T (`stab`) |
| PSRR at 1 kHz | 5 mA, −40, 27, 85 °C | 42.5 | 52.6 | 56.0 | dB | T (`psrr`) |
| Start-up settling | 100 µs VSTORE ramp, 0 and 5 mA, from the end of the ramp to within 10 mV | 4.8 | 29.3 | 95.5 | µs | T (`startup`) |
| Start-up overshoot | as above | 0 | 0.005 | 0.005 | mV | T (`startup`) |
| Reference current at the end of the ramp | as above | 0.34 | 0.50 | 0.70 | µA | T (`startup`) |
| Rectifier efficiency | store held at 1.6 V, ten beam cycles, active diode bias counted | 94.1 | 95.2 | 96.0 | % | T (`eff`) |
| Quiescent current | tt only, no load, trim comparator off | | 24.0 | | µA | T (`iq`) |
| Trim error at test | tt, 27 °C, 1.6 V, 1 mA, logic co-simulated | | 0.89 | | mV | T (`trim`) |
| Trim error on mismatch samples | tt, 10 samples | 0.13 | 0.73 | 1.73 | mV | T (`trim`) |
| Trim step (code to code) | 1 mA, 32 codes | 2.16 | | 2.77 | mV | T (`codemap`) |
| Model against transistors | 0, 0.1, 1, 5 mA × 1.4, 1.6, 1.8 V, trimmed code | 0.0013 | 0.0013 | 0.0029 | mV | M and T (`model`) |
| Trim logic testbench | 2042 checks | | 0 failures | | | L (`logic`) |
| Trim logic outputs unknown after reset | | | 0 | | | L (`logic`) |
| Trim logic setup slack | slow (ss, −40 °C, 1.40 V) and fast (ff, −40 °C, 1.95 V) Liberty, 5 % derate, 100 kHz | | 2494 | | ns | F (`flow`) |
| Trim logic hold slack | as above | | 0.30 | | ns | F (`flow`) |
| Trim logic routing and DRC violations | | | 0 | | | F (`flow`) |

The amplifier's own gain is 45.26 dB at ss_cold (47.99 at tt, 46.08 at ff_hot) and the
ladder's span ±6.36 %, both extracted (`signoff run` of `signoff/ea.toml` and
`signoff/ladder.toml` on 2026-12-22). At ff, 85 °C and 1.4 V the quiescent current rises to
40.4 µA because the bleeder follows the pass device's leakage (`make crossings`, recorded in
`crossings.md`). The rejection at ss_cold, 42.5 dB, misses the 50 dB stretch aim.

## Typical curves

The curves are drawn by `make datasheet-plots` (scripts/datasheet_plots.py) from
`signoff sim signoff/pocal.toml model psrr stab startup --corner tt,ss_cold,ff_hot` and
`signoff sim signoff/pocal.toml eff --corner tt,ss_cold,ff_hot --at vdd=1.4,1.5,1.6,1.7,1.8`,
run on 2026-12-22. Except where a line is marked as the model, they are transistor
simulations of the schematic cells with the extracted `ea` and `ladder` (the efficiency bench
holds only the rectifier and the bias, all schematic).

![VOUT against load](vout_load.png)

VOUT against load at 1.6 V with the trimmed code 10010. Lines are the real-number model on
each corner's block runs; markers are the transistor regulator. From 0 to 5 mA VOUT falls by
2.8 mV at tt (602.23 to 599.41 mV).

![Supply rejection](psrr.png)

Rejection of VSTORE ripple at VOUT with 5 mA, at each corner and temperature. At 1 kHz the
least is 42.5 dB (ss_cold, −40 °C) and the most 56.0 dB (ff_hot, 85 °C).

![Loop gain and phase](loop.png)

Loop gain broken at FB, code 10000, 27 °C, 1 mA, 10 mΩ ESR: crossover 268 to 350 kHz, phase
margin 50.1° (ff_hot) to 59.1° (ss_cold). The `phase_margin` row takes the worst over three
codes, three temperatures, three loads and two ESRs at each corner.

![Rectifier efficiency](efficiency.png)

Net power into a held store over the real power at the beam terminals, after the active
diode's bias, over ten beam cycles: 93.6 to 96.3 % from 1.4 to 1.8 V.

![Start-up](startup.png)

VOUT on a 100 µs ramp of VSTORE from 0, with no load and with 5 mA, RST_N released 10 µs after
the ramp (code 10000 until a trim). The slowest, ss_cold with 5 mA, is within the settling band
95.5 µs after the ramp ends.

![The drawn error amplifier](ea_layout.png)

![The drawn trim ladder](ladder_layout.png)

The drawn core, from `make layout-png`: the error amplifier (input pair, mirrors and cascode
in ABBA rows with end dummies) and the trim ladder (291 units in one interdigitated array
with dummies, the tap tree below, the code buffers and the feed-forward capacitor beside it).


## Trim

### Tester procedure

The trim runs at 27 °C with the store held at 1.6 V and a 1 mA load on VOUT, and takes
200 µs of clock.

1. Power the store to 1.6 V with RST_N low. RST_N must stay low until at least 10 µs after
   VSTORE is in range, and can then be released. TRIM_CODE reads 10000 and TRIM_DONE is low.
2. Load VOUT with 1 mA (600 Ω) and force VTRIM to 0.600 V.
3. Run TRIM_CLK at 100 kHz and raise TRIM_EN between 2.5 and 7.5 µs after a rising edge.
4. The first rising edge that sees TRIM_EN high starts the search from code 10000. Each bit is
   set, held for four clocks while the regulator settles, and kept if VOUT is below
   VTRIM + 1.16 mV (the comparator's designed threshold of half a step).
5. TRIM_DONE rises with the 20th rising edge after the start. Read TRIM_CODE[4:0] at any time
   after that.
6. Lower TRIM_EN (again between 2.5 and 7.5 µs after a rising edge). The comparator turns off
   and the code is held for as long as VSTORE stays up and RST_N stays high. The clock may
   then stop.

A search abandoned by TRIM_EN low keeps the code it had reached, and the next TRIM_EN starts
again from 10000. RST_N low at any time returns the code to 10000 and clears TRIM_DONE.

| timing | value |
|---|---|
| TRIM_CLK period | 10 µs (100 kHz) |
| TRIM_EN, RST_N change | 2.5 to 7.5 µs after a rising TRIM_CLK edge |
| RST_N low after VSTORE is in range | ≥ 10 µs |
| clocks from start to TRIM_DONE | exactly 20 |
| settling time before each decision | 30 µs (the comparator decides on the third edge after the bit is set, and the logic takes that decision on the fourth) |

### Trim code map

VOUT rises with the code. The map below is the real-number model at tt, 27 °C, 1.6 V and
1 mA, with the ladder's ratio at each code taken from the ladder's own block run (extracted
layout) and the other parameters from the amplifier's, driver's and bleeder's block runs of
the same corner (`make model-sweeps`, recorded in `runs/model_sweeps.md`). The model agrees
with the transistors within 3 µV on VOUT wherever the model bench compares them.

| code | VOUT (mV) | step (mV) | code | VOUT (mV) | step (mV) |
|---|---|---|---|---|---|
| 00000 | 559.15 |  | 10000 | 595.94 | 2.440 |
| 00001 | 561.32 | 2.166 | 10001 | 598.41 | 2.461 |
| 00010 | 563.50 | 2.183 | 10010 | 600.89 | 2.481 |
| 00011 | 565.70 | 2.200 | 10011 | 603.39 | 2.502 |
| 00100 | 567.92 | 2.217 | 10100 | 605.91 | 2.523 |
| 00101 | 570.15 | 2.234 | 10101 | 608.45 | 2.544 |
| 00110 | 572.41 | 2.252 | 10110 | 611.02 | 2.565 |
| 00111 | 574.68 | 2.270 | 10111 | 613.61 | 2.587 |
| 01000 | 576.96 | 2.288 | 11000 | 616.22 | 2.609 |
| 01001 | 579.27 | 2.306 | 11001 | 618.85 | 2.631 |
| 01010 | 581.59 | 2.325 | 11010 | 621.50 | 2.654 |
| 01011 | 583.94 | 2.343 | 11011 | 624.18 | 2.677 |
| 01100 | 586.30 | 2.362 | 11100 | 626.88 | 2.700 |
| 01101 | 588.68 | 2.382 | 11101 | 629.60 | 2.723 |
| 01110 | 591.08 | 2.401 | 11110 | 632.35 | 2.747 |
| 01111 | 593.50 | 2.421 | 11111 | 635.12 | 2.771 |

The span is 75.96 mV (−6.8 % to +5.9 % of 0.600 V) and the mean step (LSB) is 2.450 mV. Steps
grow with the code, from 2.17 to 2.77 mV, because each step is one ladder unit and VOUT is
VREF over the tap ratio. Without comparator offset the search ends on code 10010 (600.89 mV).
Over 1000 comparator offsets of 0.615 mV sigma, drawn from the kit's matching constants for
the preamplifier pair and the latch, no search ended more than 4 mV from 0.600 V and the worst
ended 1.60 mV away (model, same record).


## Area

| cell | area (µm²) | source |
|---|---|---|
| `ea` | 3 797 | drawn layout (`signoff run signoff/ea.toml`, ea.area_um2 3796.6) |
| `ladder` | 17 671 | drawn layout (`signoff run signoff/ladder.toml`, ladder.area_um2) |
| `trim_sar` | 2 164 (807 of standard cells, 102 cells with 13 flip-flops) | stock OpenROAD flow, sky130hd, 40 % utilisation (`flow` bench) |
| `nvc` | 1 800 | estimate |
| `adiode` | 5 100 | estimate |
| `bmr` | 11 500 | estimate |
| `gdrv` | 20 800 | estimate (20 500 of it the 44 pF MIM capacitor) |
| `pass` | 17 000 | estimate |
| `tcomp` | 32 200 | estimate |
| total | about 112 000 | cells only, without top-level wiring |

The estimates come from `scripts/device_area.py`, which sums each schematic's device
footprints (gate stripes with their diffusion, resistor bodies, MIM plates) and scales
transistors by 4.29 and resistors by 12.8, the ratios of layout to device area of the drawn
`ea` and `ladder`. MIM capacitors are counted at their plate area. They are estimates, not
layouts.


## Verification

Every figure in this manual names its run. The sign-off command `signoff` runs the benches of
`signoff/pocal.toml` at three corners: tt (1.6 V, 27 °C), ss_cold (ss, 1.4 V, −40 °C,
resistors and capacitors high) and ff_hot (ff, 1.8 V, 85 °C, low), with ten fixed-seed
mismatch samples where a row asks for them; each bench also sweeps load, rail or temperature
inside its corner. The whole chain runs as transistors with the trim logic co-simulated
(d_cosim, Icarus). `signoff/ea.toml` and `signoff/ladder.toml` check the drawn cells (DRC,
LVS, and one row each on the extracted cell).

The real-number model (`model/regulator_model.sv`) composes the block runs of each corner:
the ladder's ratio at all 32 codes, the amplifier's input against its output (offset and
gain), the driver's output against the pass current with the mirror ratio, and the bleeder.
Nothing is fitted to the regulator's own VOUT. The `model` bench compares it with the
transistor regulator over 0, 0.1, 1 and 5 mA and 1.4, 1.6 and 1.8 V at the trimmed code.

The trim logic has a self-checking testbench around the model (`tb/trim_sar_tb.sv`: searches
for targets across the range with comparator offsets of both signs, the 20-clock TRIM_DONE,
TRIM_EN held low in mid-search, RST_N at any time) and an Icarus reset test that starts with
every input unknown (`tb/trim_sar_reset.sv`).

Four slips are planted in copies of the project, and each must be caught by a row: the PG
diode ten times too narrow (`phase_margin`), the bleeder's output mirror with twice its units
(`quiescent`; the model's bleeder parameter doubles with it), the trim logic deciding each bit
a clock early (`logic_bench`), and a missing contact in the ladder's array (the ladder's LVS).

