POCAL design review of the plan
===============================

The plan (blocks, pins, budgets, benches) was reviewed before design work by reviewers who
had no part in it and were given only the requirements and the plan. They worked concrete
cases by hand arithmetic from the kit's model files; no circuit was simulated in the review.
Each fault below was fixed in the plan before the circuits were drawn. "Covered by" names the
sign-off row (``signoff/pocal.toml``) or bench figure that would show the fault if it came
back; README's results table gives each row's present figure and the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Trim comparator: with the kit's matching constant for pfet_01v8_lvt (10.89 mV·µm) an
       80 µm² input pair has σ ≈ 1.7 mV, so the trim error reaches 6.8 mV against 4 mV.
     - blocks trim_mismatch; risks vout_trimmed
     - Preamp pair sized from the kit constants (pfet lvt ≥ 660 µm² or nfet lvt ≥ 170 µm² per
       device), latch devices ≥ 2 µm², σ_os ≤ 0.7 mV (``xschem/tcomp.sch``).
     - rows ``trim_mismatch`` (10 samples), ``vout_trimmed`` (10 samples per corner)
   * - R2
     - Error-amplifier swing: a five-transistor stage tops out near 0.62–0.85 V, below the
       ≈ 0.9 V the gate driver needs at 5 mA; the pass then gives 1–3 mA.
     - blocks vout_trimmed at 5 mA, startup_settle
     - Symmetrical (current-mirror) OTA whose pfet output mirror reaches VSTORE − 0.15 V
       (``xschem/ea.sch``).
     - ``vout_trimmed`` 5 mA points at ff_hot and 85 °C; ``startup_settle`` at 5 mA; ``reg``
       prints ``eao_headroom_mv``
   * - R3
     - Code direction not pinned: read the other way, the "keep the bit if VOUT < VTRIM"
       search walks to a code end, ±36 mV.
     - blocks every trimmed row
     - Code c selects tap k(c) = 0.887 − c·0.101/31, so VOUT rises with the code and 10000
       gives 0.599 V (``xschem/ladder.sch``).
     - ``trim_typical``; ``reg`` prints ``trim_code``
   * - R4
     - A standing 0.5 µA in the PG diode is copied ×200 into VOUT: ≥ 100 µA against 20.6 µA of
       demand at 20 µA load; VOUT climbs toward VSTORE and Iq exceeds 100 µA.
     - blocks chain_typical, vout_trimmed at 0 mA, quiescent
     - No standing current in the diode; the minimum load is a bleeder on VOUT from ``bmr``.
     - ``chain_typical``, ``quiescent``, ``vout_trimmed`` at 0 mA
   * - R5
     - No-load leakage of the wide pass device at ff, 85 °C, 1.8 V (0.1–3.5 µA) against the
       ladder's 0.6 µA: VOUT drifts up at 0 mA.
     - risks vout_trimmed at ff_hot
     - PTAT bleeder of ≈ 4 µA from ``bmr``, ≥ 3× the pass leakage there.
     - ``vout_trimmed`` at 0 mA, 85 °C, ff_hot
   * - R6
     - Headroom at ss, −40 °C, 1.4 V, 5 mA: a pfet_01v8 pass at L 0.15 µm needs Vsg up to
       1.3 V; with the driver's drop the stack exceeds 1.4 V and MD leaves saturation.
     - blocks vout_trimmed and psrr_1k at ss_cold
     - pfet_01v8_lvt pass at L 0.35 µm (Vsg ≈ 0.9 V); rule Vsg + I_L/G_MAX + Vds,sat(MD) ≤
       1.35 V (``xschem/pass.sch``, ``xschem/gdrv.sch``).
     - ``vout_trimmed`` at ss_cold; ``reg`` prints ``md_vds_mv``
   * - R7
     - Loop budget: A1 for the load budget puts the EAO pole near 1.0 MHz, the FB node's gate
       capacitance was under-counted, and at ss_cold PM falls to 45–48° (36–38° with 70 fF
       at EAO).
     - risks phase_margin
     - Tail 6 µA, A1 ≥ 45 dB at L ≈ 2 µm, tree switches ≤ 5 kΩ so FB ≥ 3 MHz, sized
       capacitances in the budget; a feed-forward MIM capacitor in reserve.
     - ``phase_margin`` at every corner; ``stab`` prints ``ugf_khz``
   * - R8
     - Load and line regulation held only at the top of the A1 range: at 40 dB the 1 → 0 mA
       step costs ≈ 4 mV and the ±10 mV sum reaches ≈ 14 mV.
     - risks vout_trimmed
     - A1 ≥ 45 dB floor, bleeder cuts the log term to ≈ 1.2 mV; budget 3.7 + 2 + 0.7 + 2 =
       8.4 mV.
     - ``vout_trimmed``; ``reg`` prints ``vout_untrimmed_err_mv``
   * - R9
     - Claimed: ``alterparam`` + ``reset`` in the trim loops redraws mismatch, so the code
       is found on one sample and judged on another.
     - not a fault
     - None needed: a run keeps its mismatch draw across ``alterparam`` and ``reset``.
     - ``reg`` prints ``vout_mid_before_mv`` and ``vout_mid_after_mv`` (code 10000 at the trim
       point before the trim and after the sweep) on every sample
   * - R10
     - Start-up bench: RST_N ramping with VSTORE never reads low, and code bridges at a
       fixed level from t = 0 hide the low-rail feedback path.
     - minor
     - RST_N held low until 10 µs after the ramp (a datasheet requirement); the code reaches
       the tree through the ladder's VSTORE-supplied buffers.
     - ``startup`` bench (``startup_overshoot``, ``startup_settle``, ``bias_startup``)

Changes to the plan made while building
---------------------------------------

Each was forced by a simulated failure, recorded with its cause (and the run that showed it)
in ``doc/failures.md``, whose figures these are; none
changes the architecture (blocks, pins, the load-tracking drive), and none eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Plan
     - Built
     - Why
   * - pass pfet_01v8_lvt at L 0.35 µm, W ≈ 2 mm (R6)
     - L 1 µm, 3 mm as 30 blocks of W 100; PG diode W 15 L 1 (still 200:1)
     - L 0.35 leaked ≈ 256 µA at ff, 85 °C (the bleeder is 6 µA); at L 1 and 2 mm the array
       could not charge the 1 µF fast enough on a 5 mA start-up at ss, −40 °C (112 µs). The
       3 mm array leaks 2.85 µA at ff, 85 °C, 1.8 V: the bleeder is 2.0 times that, not the
       3 times of R5 (listed in ``signoff/pending`` as ``bleeder_margin``)
   * - ``ea`` tail 6 µA (R7), mirror diodes as sized by the first cut
     - tail 7 µA; FB-side mirror W 16 L 8 (W/L 2, as the VREF side)
     - phase margin at ff, 85 °C, 5 mA after the pass grew; 6 mV of offset drift at ff, 85 °C
       from unequal mirror Vgs
   * - FB pole ≥ 3 MHz from tree switches ≤ 5 kΩ; feed-forward capacitor in reserve (R7)
     - the reserve used: 2.1 pF MIM from VOUT to FB
     - the string's 140 kΩ Thevenin resistance alone puts the FB pole near 2.2 MHz
