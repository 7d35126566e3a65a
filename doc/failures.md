# Design failures met while building POCAL

Each entry: what failed, its cause, and the fix. Newest last.

## Benches

1. **Trim-loop variables lost between analyses.** A value taken with `let` after an
   analysis (`let vc = v(vddn)` after `op`) was gone once the next analysis ran, and
   `$&vc` expanded to an error. Cause: ngspice keeps a `let` vector in the plot that was
   current when it was made, and each analysis makes a new plot. Fix: every variable that
   must outlive an analysis (the trim bits, the code, the mid-code readings) is made at the
   top of the control block, before any analysis, in the constants plot.
2. **Store precharge ignored on the second run.** `.ic v(VSTORE)={vpre}` kept its first
   value after `alterparam vpre=...` and `reset`. Cause: ngspice evaluates `.ic` once, when
   the deck is read. Fix: the chain bench holds the store through a tester relay (a bench
   switch, off-chip) from a source whose value is a parameter, and opens the relay 1 us into
   the beam run.
