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
synthesisable SystemVerilog co-simulated in ngspice through d_cosim. The error amplifier and
the trim ladder are drawn in Magic Tcl, and the macro's rows simulate them extracted. A
real-number model of the regulator (SystemVerilog, Icarus) takes its parameters from block
runs at each corner and carries the sweeps too long for CI, and the trim logic is taken
through the stock OpenROAD flow. The reference manual is `doc/datasheet.md`.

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

Every figure below comes from `signoff run signoff/pocal.toml` on 2026-12-22 (all 22 locked
and project rows met; the stretch rejection missed, as a stretch row it gates nothing). In
the macro's run `ea` and `ladder` are the **extracted layouts** (Magic, capacitance only) and
the other six cells are **schematics** with estimated wire loads; signoff's table labels every
status of this kind-models configuration "on the schematic". `model_agreement` compares the
**real-number model** with those transistors, the logic rows come from **Icarus** and the
flow rows from the **stock OpenROAD flow**. The worst value over the row's corners and
mismatch samples is given, with the others in brackets. The table was typed from that run's
`spec/table.md` and `values.csv`, labelled by reading each record. A clean-clone `.ci/run`
the same day, of the sources as they stand (only this paragraph and one failure note came
after it), ended `SIGNOFF PASS` for `signoff/pocal.toml`,
`signoff/ea.toml` and `signoff/ladder.toml`, and its `values.csv` for the macro is identical.

| row | limit | figure | where | status |
|---|---|---|---|---|
| `vout_trimmed` | ≤ 10 mV | 4.22 mV | ss_cold, sample 9 of 10 (tt 2.32–3.43, ff_hot 2.00–3.69) | met |
| `phase_margin` | ≥ 45° | 46.96° | ff_hot, code 00000, 27 °C, 1 mA, 10 mΩ (tt 49.36, ss_cold 52.98) | met |
| `startup_overshoot` | ≤ 10 mV | 0.005 mV | tt | met |
| `startup_settle` | ≤ 100 µs | 95.5 µs | ss_cold (tt 29.3, ff_hot 4.8) | met |
| `bias_startup` | ≥ 0.2 µA | 0.337 µA | ss_cold | met |
| `psrr_1k` | ≥ 40 dB | 42.5 dB | ss_cold, −40 °C (tt 50.9–53.6, ff_hot 54.2–56.0) | met |
| `psrr_1k_stretch` | ≥ 50 dB (stretch) | 42.5 dB | ss_cold | missed (stretch, gates nothing) |
| `efficiency` | ≥ 70 % | 94.1 % | ff_hot, 1.6 V (tt 95.2, ss_cold 96.0) | met |
| `efficiency_stretch` | ≥ 85 % at tt (stretch) | 95.2 % | tt, 1.6 V | met |
| `quiescent` | ≤ 25 µA at tt | 24.0 µA | tt | met |
| `trim_typical` | ≤ 4 mV at tt | 0.89 mV | tt | met |
| `trim_mismatch` | ≤ 4 mV, 10 samples | 1.73 mV | tt, sample 10 | met |
| `chain_typical` | ≤ 10 mV at tt | 1.91 mV | tt | met |
| `chain_corners` | ≤ 10 mV | 1.91 mV | tt (ss_cold 1.45, ff_hot 0.30) | met |
| `model_agreement` | ≤ 2 mV | 0.0029 mV | ff_hot (tt 0.0013, ss_cold 0.0025); model against transistors | met |
| `logic_bench` | 0 failures | 0 of 2042 checks | Icarus | met |
| `logic_reset` | 0 unknown outputs | 0 | Icarus | met |
| `flow_violations` | 0 | 0 | OpenROAD flow, sky130hd | met |
| `flow_setup_slack` | ≥ 0 ns | 2494 ns | slow corner, TRIM_EN input | met |
| `flow_hold_slack` | ≥ 0 ns | 0.30 ns | fast corner | met |
| `chain_store_rise` (project) | ≥ 0 mV | 8.6 mV | ff_hot (tt 27.2, ss_cold 35.3) | met |
| `chain_shunt_off` (project) | ≤ 1 µA | 0.21 µA | ff_hot (tt 0.13, ss_cold 0.03) | met |
| `code_map_monotonic` (project) | ≥ 0.1 mV | 2.16 mV | ss_cold (tt 2.17, ff_hot 2.17) | met |
| `code_map_step` (project) | ≤ 4.64 mV | 2.77 mV | ff_hot (tt 2.77, ss_cold 2.77) | met |

The model agrees with the transistors to microvolts because it composes DC block runs of the
same corner (the ladder's 32 ratios, the amplifier's transfer, the driver's curve and mirror
ratio, the bleeder) with no fitted term, so the figure shows that the regulator's DC
operating point is those blocks and nothing else. The trim logic fills 807 µm² of standard
cells (102 cells) on a 2164 µm² block.

The drawn cells, each from its own configuration in the same run (extracted, capacitance
only; zero DRC errors in KLayout's and Magic's rules, LVS match):

| cell | row | limit | figure | area |
|---|---|---|---|---|
| `ea` | `ea_gain` | ≥ 45 dB | 45.26 dB at ss_cold (tt 47.99, ff_hot 46.08) | `ea.area_um2` = 3796.6 µm² |
| `ladder` | `ladder_span` | ≥ 6 % | 6.36 % at tt (ss_cold and ff_hot 6.36) | `ladder.area_um2` = 17671 µm² |

![The drawn error amplifier](doc/ea_layout.png)

The amplifier (`layout/ea.tcl`): from the top, the output mirror MP3/MP4 (ABBA), the tail
mirror with the bias diode at its centre, the input pair in an ABBA row of two-finger units,
the cascode MC2, and the two NMOS mirror rows (ABBA); every row has a shorted dummy at each
end, and the nets run on metal3 trunks at the left.

![The drawn trim ladder](doc/ladder_layout.png)

The ladder (`layout/ladder.tcl`): 291 unit resistors in one array of four rows, each row
folded so that its two halves interleave, with a dummy at each end; the tap tree under the
array, the code buffers at the left and CFF at the right.

![VOUT and VSTORE against time, whole chain at tt](doc/chain_tt.png)

The plot is `make chain` at tt on 2026-12-22 (`ea` and `ladder` extracted, the other cells
schematic): the macro's own trim ends on code 18, then over 22 ms of beam drive VOUT holds
601.9 mV with the 20 µA load while the store charges from 1.600 V to 1.627 V, rippling at
twice the beam frequency.

Corners: tt (1.6 V, 27 °C), ss_cold (ss, 1.4 V, −40 °C, resistors and capacitors high),
ff_hot (ff, 1.8 V, 85 °C, low). `vout_trimmed` trims each sample at 27 °C, 1.6 V, 1 mA and
then sweeps 0/0.1/1/5 mA × 1.4/1.6/1.8 V × −40/27/85 °C itself; `stab` sweeps codes 00000,
10000 and 11111 and −40/27/85 °C inside each corner, and `psrr` the temperatures. The chain
runs the macro with its trim logic: at tt one transient (trim, then the beam run); at the
other corners the trim runs at 27 °C and a second run starts with the logic holding that
code. The planted faults are caught in the same run: `tests/faults/narrow_pg_diode.patch`
(the PG diode ten times too narrow) by `phase_margin` (−24.5° … −25.8° over the three
corners); `tests/faults/double_bleeder.patch` (the bleeder's output mirror with 28 units
instead of 14, which doubles the model's bleeder parameter from 3.60 to 7.16 µA at tt) by
`quiescent` (27.6 µA); `tests/faults/early_decision.patch` (the trim logic deciding each bit
a clock early) by `logic_bench` (511 failed checks, every TRIM_DONE timing check); and
`tests/faults/open_row_joint.patch` (a missing contact where the ladder's string steps to the
next row of the array) by the ladder's LVS.

The corner crossings (`make crossings`, outside CI) are recorded in `doc/crossings.md`.
On 2026-12-22 every bench ran at the six crossings (slow and cold; fast and hot at 1.4 V;
slow-cold and fast-hot with the passives flipped; ss, 85 °C, 1.4 V; ff, 27 °C, 1.8 V) and
every row that holds at all corners was met there. The narrowest were the phase margin,
46.96° at ff, 27 °C, 1.8 V (the loop bench sweeps temperature itself, so this is the ff_hot
case), and the rejection, 42.5 dB at the slow crossings. The quiescent current, a row set at
typical alone, reached 40.4 µA at ff, 85 °C, 1.4 V, where the bleeder follows the pass
leakage.

Every row and part of the specification is built. Open items, each with its figure and
reason in `signoff/pending`, are design budgets that no locked row names: line
regulation (1.39 mV against 0.7 mV), the EAO pole, the ½ LSB share of the trim budget (which
cannot hold with margin on the ±6 % span), the active diode's stress figure (printed, not yet
gated), the phase-margin and rejection aims (47.0° and 42.5 dB against 50° and 43 dB), and
the stretch rejection.

The model carries the sweeps too long for CI (`make model-sweeps`, `runs/model_sweeps.md`,
2026-12-22, all from the model at tt): over 1000 comparator offsets of 0.615 mV sigma no
search ended more than 4 mV from 0.600 V (worst 1.60 mV), and with the code trimmed at 27 °C
the worst VOUT error over 0 to 5 mA and 1.4 to 1.8 V grows from 2.50 mV at 27 °C to 2.75 mV
at 85 °C (2.46 mV at −40 °C).

CPU time of one run of each bench at tt (`/usr/bin/time signoff sim signoff/pocal.toml BENCH
--corner tt --samples 0`, user + system, 2026-12-22, one after another while `make
crossings` ran beside them; the one-minute load average was 1.1–2.1 on 8 cores). The
extracted ladder's 2,100 wiring capacitors make the loop and trim benches several times
slower than on the schematic. A benchmark, not a timed test:

| chain | reg | stab | startup | psrr | eff | iq | trim | codemap |
|---|---|---|---|---|---|---|---|---|
| 226 s | 97 s | 164 s | 38 s | 7.9 s | 11.6 s | 13.1 s | 99.7 s | 54.8 s |

The benches added since, timed as wall time of `signoff sim` with other work beside them: the
model bench 67 s at tt, the logic bench 1.8 s, and the flow 102–115 s on 2 cores.

The clean-clone `.ci/run` with the model, logic and flow benches took 34 min 46 s wall and
184 CPU-minutes on 8 cores (the macro's rows 1354 s, its three fault checks 510 s). Before
them, the first clean-clone `.ci/run` took 37 min wall and 172 CPU-minutes with `make crossings`
running beside it; the second, with nothing else running, took 27 min 43 s wall and 158
CPU-minutes on 8 cores (the macro's rows 1202 s, its fault check 257 s).

## Tools this project needs

- **`signoff`**, the sign-off command installed on the project's machines (`signoff help`).
  It is the project's sign-off: `signoff run signoff/pocal.toml` runs every bench at the
  specification's corners, with mismatch samples where a row asks for them, and holds each
  figure to the locked limits (`signoff/pocal.limits.toml`, an unedited copy of the
  specification's lock). **Only a last line of `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN`
  means every miss is listed, with its figure and reason, in `signoff/pending`; the design is
  not signed off while that list holds a row.
- SKY130 (`$PDK_ROOT/sky130A`), ngspice 45 with d_cosim and Icarus Verilog, xschem, Magic
  (the drawn core), KLayout's Python module (`$PYTHON_EXE`, for the layout pictures), Python 3
  (pytest for the tests, matplotlib for the plots).
- The stock OpenROAD flow scripts (`$FLOW_HOME`, platform sky130hd) with Yosys, OpenROAD and
  KLayout, for the trim logic (`flow/run.sh`).

## Commands

On a fresh machine with the tools above (each installs the Python packages it uses):

- `make chain`: the main job. Builds the netlists, the drawn core and the trim logic, runs the
  whole chain at typical from the beam model (the macro's own trim at 1 mA, then 22 ms of
  beam drive into the store from 1.6 V with a 20 µA load), prints VOUT, the store voltage and
  the rectifier's efficiency, and writes `build/chain_tt.png` (VOUT and VSTORE against time).
- `make test`: builds everything and runs the tests (`.ci/run` calls it, then `signoff run`
  on each configuration in `signoff/`).
- `make crossings`: each bench once at the six corner crossings, outside CI, into
  `doc/crossings.md`.
- `make layout` writes the drawn cells to `build/layout/`, and `make layout-png` their pictures
  in `doc/`.
- `make model-sweeps`: the model bench at tt over temperature through `signoff sim`, then the
  model's code map, the trim search over 1000 comparator offsets and VOUT over temperature,
  recorded in `runs/model_sweeps.md` with the date and the command.
- `make datasheet-plots`: the datasheet's curves in `doc/` from `signoff sim` runs of the
  macro's benches at the three corners.
- `flow/run.sh [WORK_DIR]`: the trim logic through the stock OpenROAD flow (the `flow` bench
  runs it).

While designing, `scripts/sim.sh BENCH [CORNER]` runs one bench at one corner.

## Layout of the repository

| folder | holds |
|---|---|
| `xschem/` | the eight leaf cells (`nvc`, `adiode`, `bmr`, `ea`, `gdrv`, `pass`, `ladder`, `tcomp`); `gen/ladder.py` generates the ladder's schematic |
| `spice/pocal.spice` | the levels above the leaves: `rect`, `regulator`, and the macro `pocal` |
| `layout/` | Magic Tcl scripts of the drawn cells (`ea.tcl`, `ladder.tcl`) and their shared primitives (`draw.tcl`) |
| `rtl/` | `trim_sar.sv` (the trim search) and `trim_cosim.sv` (its d_cosim view) |
| `model/` | `regulator_model.sv`, the real-number model of the regulator, and its sweeps (`model_sweeps.sv`, `model_curve.sv`) |
| `tb/` | the trim logic's self-checking testbench around the model, and its Icarus reset test |
| `flow/` | the trim logic's OpenROAD flow: `run.sh`, `config.mk`, the SDC and two flow hooks |
| `runs/` | records of the long sweeps (`make model-sweeps`) |
| `benches/` | plain ngspice decks; command benches `chain.py`, `startup.py` (two ngspice runs each), `model.py` (block runs, the model in Icarus and the transistor regulator), `logic.py` (the logic's testbench and reset test) and `flow.py` (the OpenROAD flow); `figures.py` and `codemap.py`, which reduce a deck's raw cases to the figures |
| `signoff/` | the configurations (`pocal`, `ea`, `ladder`), the locked limits, and `pending` |
| `crossings/` | the corners of the crossings run by `make crossings` |
| `tests/` | unit tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | `datasheet.md`, `design_review.rst`, `failures.md`, `crossings.md`, the plots |
| `scripts/` | netlisting, the crossings and chain runs, the model sweeps, the datasheet curves and the area estimate |
