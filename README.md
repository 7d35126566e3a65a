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

RESULTS_TABLE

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
