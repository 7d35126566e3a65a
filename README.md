# POCAL

POCAL is a SKY130 hard macro for an industrial machine-monitoring sensor chip. A vibrating
PZT bending beam (a current source of 241 µA peak at 483.5 Hz across its own 26.5 nF) charges
a 1.4–1.8 V store (22 µF, off-chip, shunt-limited at 1.8 V) through an active full-wave
rectifier, and a PMOS regulator with a 5-bit trimmed feedback ladder holds VOUT at
0.600 V ±10 mV (1 µF off-chip, 10–100 mΩ ESR, 0–5 mA) for the node's radio from −40 to 85 °C.
Its distinctive technique is the load-tracking current-mirror gate drive: the pass device is a
200:1 mirror of a degenerated driver transistor, so the loop's second-stage transconductance
follows the load (low crossover and good phase margin at light load) up to a cap set by the
degeneration resistor. The rectifier's switches are 5 V devices; everything else is 1.8 V
devices. Leaf cells are xschem schematics, the levels above them SPICE, and the trim logic
synthesisable SystemVerilog co-simulated in ngspice through d_cosim.

```
             VNVC               VSTORE (22 µF off-chip, shunt-limited at 1.8 V)
 BP ─┐ ┌─────┐   ┌────────┐     │
     ├─┤ nvc ├──►│ adiode ├─────┼─────────────┬───────────────┬──────────────┐
 BN ─┘ └─────┘   └───▲────┘     │             │               │              │
                     │ IB_AD ┌──┴──┐  IB_EA ┌─┴──┐   EAO   ┌──┴───┐   PG   ┌─┴────┐
                     └───────┤ bmr ├───────►│ ea ├────────►│ gdrv ├───────►│ pass ├──┬─► VOUT
           TRIM_EN ─────────►│     ├─ IBL: bleeder sink on VOUT ──────────────────────┤  1 µF + ESR
                             └──┬──┘        └▲──▲┘                                   │
                                │ IB_TC  VREF┘  │ FB                                 │
                             ┌──▼────┐          └───────────────┬───────────┐        │
 VTRIM (tester, 0.600 V) ───►│ tcomp │◄── VOUT                  │  ladder   │◄── VOUT
 TRIM_CLK ──────────────────►│       ├─ CMP ─►┌──────────┐ CODE │ res_high_po
                             └───────┘        │ trim_sar ├─────►│ + 5-level │
          TRIM_EN, TRIM_CLK, RST_N ──────────►│   (SV)   │      │ tree mux  │
                    TRIM_DONE, TRIM_CODE[4:0] ◄┤          │      └───────────┘
                                              └──────────┘
```

## Results

Every figure below comes from one run of `signoff run signoff/pocal.toml` on 2026-12-21, in
`.ci/run` on a clean clone (verdict SIGNOFF OPEN; its log gives 132 s for the rows and 6 s
for the fault; the whole `.ci/run` took 2 min 25 s wall and 12.9 CPU-minutes on 8 cores; a
run in the working tree gave the same figures), simulated from the
**schematic** netlists of the leaf cells (no layout is drawn yet); the worst value over the
row's corners and mismatch samples is given, with the others in brackets. The table was
typed from that run's `build/signoff/pocal/spec/table.md`, labelled by reading each record.

| row | limit | figure | where | status |
|---|---|---|---|---|
| `vout_trimmed` | ≤ 10 mV | 6.01 mV | ff_hot, sample 5 of 10 (tt 3.3–5.1, ss_cold 3.6–4.9) | met |
| `phase_margin` | ≥ 45° | 47.6° | ff_hot (tt 50.1, ss_cold 56.4) | met |
| `startup_overshoot` | ≤ 10 mV | 0.32 mV | ff_hot | met |
| `startup_settle` | ≤ 100 µs | 93.4 µs | ss_cold, 5 mA | met |
| `bias_startup` | ≥ 0.2 µA | 0.337 µA | ss_cold | met |
| `psrr_1k` | ≥ 40 dB | 40.9 dB | ss_cold (tt 47.3, ff_hot 48.3) | met |
| `psrr_1k_stretch` | ≥ 50 dB (stretch) | 40.9 dB | ss_cold | missed (stretch, gates nothing) |
| `efficiency` | ≥ 70 % | 94.2 % | ff_hot, 1.6 V (tt 95.2, ss_cold 96.0) | met |
| `efficiency_stretch` | ≥ 85 % at tt (stretch) | 95.2 % | tt, 1.6 V | met |
| `quiescent` | ≤ 25 µA at tt | 22.9 µA | tt | met |
| `trim_typical` | ≤ 4 mV at tt | 0.64 mV | tt (code 16) | met |
| `trim_mismatch` | ≤ 4 mV, 10 samples | 1.87 mV | tt, sample 2 | met |
| `chain_typical` | ≤ 10 mV at tt | 4.29 mV | tt | met |
| `chain_corners` | ≤ 10 mV | 6.79 mV | ff_hot (tt 4.29, ss_cold 2.63) | met |
| `model_agreement` | ≤ 2 mV | — | — | not built yet (pending) |
| `logic_bench` | 0 failures | — | — | not built yet (pending) |
| `logic_reset` | 0 unknown outputs | — | — | not built yet (pending) |
| `flow_violations` | 0 | — | — | not built yet (pending) |
| `flow_setup_slack` | ≥ 0 ns | — | — | not built yet (pending) |
| `flow_hold_slack` | ≥ 0 ns | — | — | not built yet (pending) |

![VOUT and VSTORE against time, whole chain at tt](doc/chain_tt.png)

The plot is `make chain` at tt on 2026-12-21 (the chain bench from the schematic netlists:
trim code 16, then 22 ms of beam drive): VOUT stays at 604.2–604.3 mV with the 20 µA load
while the store charges from 1.600 V to 1.628 V, rippling at twice the beam frequency.

Corners: tt (1.6 V, 27 °C), ss_cold (ss, 1.4 V, −40 °C, resistors and capacitors high),
ff_hot (ff, 1.8 V, 85 °C, low). `vout_trimmed` trims each sample at 27 °C, 1.6 V, 1 mA and
then sweeps 0/0.1/1/5 mA × 1.4/1.6/1.8 V × −40/27/85 °C itself. The planted fault
(`tests/faults/narrow_pg_diode.patch`, the PG diode ten times too narrow) is caught by
`phase_margin`: in the same run's fault check, the patched copy's phase margin fell to
−11.7° … −26.5° over the three corners.

Open items, each with its figure and reason in `signoff/pending`: the rows of the model, the
logic bench and the flow (not built yet); the layout core, the datasheet and the remaining
planted faults (not built yet); the corner crossings (not run yet); and budgets of the plan
that no locked row names and that the first cut misses: line regulation (1.49 mV against
0.7 mV), the amplifier's gain and EAO pole on the first cut, the bleeder's margin over the
pass device's leakage at ff, 85 °C (2.0 times against 3), and the stretch rejection.

CPU time of one run of each bench at tt (`/usr/bin/time signoff sim signoff/pocal.toml BENCH
--corner tt --samples 0`, user + system, 2026-12-21; a benchmark, not a timed test):

| chain | reg | stab | startup | psrr | eff | iq | trim |
|---|---|---|---|---|---|---|---|
| 62 s | 13 s | 5.3 s | 17.7 s | 2.6 s | 6.4 s | 2.7 s | 10.8 s |

The plan's budget is ≤ 3 min a bench run and about 15 minutes for the whole run; the whole
run, with 30 mismatch runs of `reg`, 10 of `trim` and the fault's reruns, took 2 min 18 s.

## Tools this project needs

- **`signoff`**, the sign-off command installed on the project's machines (`signoff help`).
  It is the project's sign-off: `signoff run signoff/pocal.toml` runs every bench at the
  specification's corners, with mismatch samples where a row asks for them, and holds each
  figure to the locked limits (`signoff/pocal.limits.toml`, an unedited copy of the
  specification's lock). **Only a last line of `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN`
  means every miss is listed, with its figure and reason, in `signoff/pending`; the design is
  not signed off while that list holds a row.
- SKY130 (`$PDK_ROOT/sky130A`), ngspice 45 with d_cosim and Icarus Verilog, xschem, Python 3.

## Two commands

On a fresh machine with the tools above (each installs the Python packages it uses):

- `make chain`: the main job. Builds the netlists and the trim logic, runs the whole chain at
  typical from the beam model (the trim first, then 22 ms of beam drive into the 1.6 V store
  with a 20 µA load), prints VOUT, the store voltage and the rectifier's efficiency, and
  writes `build/chain_tt.png` (VOUT and VSTORE against time).
- `make test`: builds everything and runs the tests (`.ci/run` calls it, then `signoff run`
  on each configuration in `signoff/`).

While designing, `scripts/sim.sh BENCH [CORNER]` runs one bench at one corner.

## Layout of the repository

| folder | holds |
|---|---|
| `xschem/` | the eight leaf cells (`nvc`, `adiode`, `bmr`, `ea`, `gdrv`, `pass`, `ladder`, `tcomp`); `gen/ladder.py` generates the ladder's schematic |
| `spice/pocal.spice` | the levels above the leaves: `rect`, `regulator`, and the macro `pocal` |
| `rtl/` | `trim_sar.sv` (the trim search) and `trim_cosim.sv` (its d_cosim view) |
| `benches/` | one plain ngspice deck per figure group, and `figures.py`, which reduces a deck's raw cases to the figures |
| `signoff/` | the configuration, the locked limits, and `pending` |
| `tests/` | unit tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | `design_review.rst`, `failures.md` |
