Design review
=============

The plan was reviewed by reading, before any circuit was drawn, and again later by a second reading of
the plan against the specification. Each row gives the failing case, its severity, the fix taken into
the design, and the test or run that covers it. Results and open items are tracked in docs/review.md
and signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A window shorter than 32 steps: the raw count goes negative, clamps to 0, and the code reads +8 LSB.
     - high
     - Windows start 48 steps above the expected crossing.
     - column and transfer benches print raw_code; tests/test_measure.py known window
   * - R2
     - A stale high decision stops the reference conversion at count 0 (+37 LSB, no flag).
     - high
     - Ramp at +32 steps 8 clocks before cal and conv; arm-then-stop counter; range_err; valid only
       after a complete reference conversion.
     - tb/counter_tb.sv cases; column_stale bench (row function_stale_tt)
   * - R3
     - The noise estimate left out frozen and per-decision terms and came to 200 to 220 uV.
     - high
     - Cs 1 pF a side; every term printed with the root-sum-square.
     - noise command; tests/test_noise.py known kT/C
   * - R4
     - Residual offset judged at tt only, while the lowest gain is at ss_cold.
     - medium
     - The row runs 30 seeds at each of the three corners, 5 us each.
     - offset bench, row residual_offset
   * - R5
     - A model with one coupling factor and constant gain, delay and offset shows no error after
       correction by construction.
     - medium
     - Separate a_p and a_n; A, tau and vos at both ends of the common-mode range, per corner and seed.
     - model test with a known a_p/a_n mismatch (model not built yet)
   * - R6
     - 400 fF sampling capacitors: their ratio moves the 450 mV crossing by 0.78 LSB at one sigma.
     - high
     - 1 pF a side; column gain mismatch reported by the fixed-pattern-noise row.
     - transfer over 30 seeds at 450 mV as a make target (not built yet)
   * - R7
     - A fixed vaz puts the pair in triode at ff, 100 C, 1.08 V (gain 2.6).
     - high
     - vaz from vcm through a pair replica; switch gates driven from vdd.
     - preamp bench at both ends of the range, every corner
   * - R8
     - Gain that moves with the input common mode moves the stored offset (0.26 mV at ss_cold).
     - high
     - Gain flat to 1% over the range; pair area at least 16 um2.
     - preamp bench prints gain_flatness_pct; transfer on the worst-offset seed (not built yet)
   * - R9
     - vaz and vrl carry the array's switched capacitors at enable; benches loaded them with a few pF.
     - high
     - Array loads switched by az and azo in every bench; vaz buffered; first auto-zero held until
       the lines settle.
     - column bench from enable; startup bench
   * - R10
     - Clock quantization decides the model agreement by chance of phase.
     - medium
     - Delay over 8 crossings spread evenly over one clock period; worst for the row, means for the
       agreement.
     - decision bench; tests/test_measure.py delay cases
   * - R11
     - NMOS or CMOS storage switches leak about 3 nA at 100 C and lose the stored offset within the
       reference conversion.
     - high
     - PMOS switches held at vdd when off; vrl at least 0.55 V.
     - hold bench at ff_hot (row hold_ff_hot)
   * - R12
     - 90 offset runs of 2 minutes and full-length lines take 35 minutes or more.
     - medium
     - 5 us offset deck, windowed lines, short block benches for the model.
     - .ci/run prints its wall time
   * - C1
     - With 0.15 V on the weak-inversion pair at the top of the range, its drain conductance moves
       the gain by about 13% at ff_hot; a 5 mV preamp offset then shifts the 450 mV crossing by about
       1.6 LSB, and no row runs the transfer with mismatch.
     - high
     - Cascodes on the pair drains, their gate one PMOS Vsg above the tail; the tail current
       regulated from a replica so the pair carries the loads' current at any input level.
     - preamp bench (gain_flatness_pct); 450 mV transfer with a 3-sigma preamp offset at every
       corner (not built yet)
   * - C2
     - At ff_hot a 20 pA leakage difference on the gate nodes drifts 0.95 mV in the 49 us between the
       reference and the signal crossings at 450 mV; windowed decks and a model without droop hide it.
     - high
     - Hold budget of 1 pA difference (PMOS switches at vdd when off); a clamp between the preamp
       outputs keeps the conducting pair device out of triode, whose gate tunnelling was 1.1 nA at
       100 C; droop to enter the model.
     - hold bench at ff_hot (row hold_ff_hot), one 450 mV line with its whole-length signal ramp
