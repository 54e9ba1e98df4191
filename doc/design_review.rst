Design review
=============

The plan was reviewed by reading before any circuit was drawn (R1 to R12), by a second reading of the
plan against the specification (C1, C2), and again once the first whole column had been read and run
(R13 to R23). Each row gives the failing case, its severity, the fix taken into the design, the test
or run that covers it, and what that run gave. Unless a row says otherwise the results come from the
clean-clone sign-off run named in doc/datasheet.md, on the extracted core with the sampler and bias as
schematics. Open items are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 24 18 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - A window shorter than 32 steps: the raw count goes negative, clamps to 0, and the code reads
       +8 LSB.
     - high
     - Windows start 48 steps above the expected crossing.
     - column and transfer benches print raw_code; tests/test_measure.py known window
     - raw_code 15 to 17 on every line; tests pass
   * - R2
     - A stale high decision stops the reference conversion at count 0 (+37 LSB, no flag).
     - high
     - Ramp at +32 steps 8 clocks before cal and conv; arm-then-stop counter; range_err; valid only
       after a complete reference conversion.
     - tb/counter_tb.sv cases (make logic-bench); column_stale bench, row function_stale_tt
     - 0 failures of 135 checks; function_stale_tt 0 LSB on both lines
   * - R3
     - The noise estimate left out frozen and per-decision terms and came to 200 to 220 uV.
     - high
     - Cs large enough (now 2 pF a side); every term printed.
     - noise command; tests/test_noise.py known kT/C
     - every term printed; see R14 and R23
   * - R4
     - Residual offset judged at tt only, while the lowest gain is at ss_cold.
     - medium
     - The row runs 30 seeds at each of the three corners, 5 us each.
     - offset bench, row residual_offset
     - -1.98 to 2.10 mV (tt), -1.69 to 2.00 mV (ss_cold), -2.00 to 2.21 mV (ff_hot)
   * - R5
     - A model with one coupling factor and constant gain, delay and offset shows no error after
       correction by construction.
     - medium
     - Separate a_p and a_n; A, tau and vos at both ends of the common-mode range, per corner and seed.
     - model test with a known a_p/a_n mismatch
     - open: the model is not built yet
   * - R6
     - 400 fF sampling capacitors: their ratio moves the 450 mV crossing by 0.78 LSB at one sigma.
     - high
     - Cs of 1 pF, now 2 pF, a side; column gain mismatch reported by the fixed-pattern-noise row.
     - make transfer-seeds (30 seeds at 450 mV at each corner, doc/transfer_seeds.md); row
       transfer_mismatch (5 seeds at each corner, in CI)
     - transfer_mismatch 14 of 15 runs within 1.5 LSB (worst -1 LSB at tt and ff_hot, 0 at ss_cold); seed 5 at ss_cold stopped with "Timestep too small" and is listed in signoff/pending; the 30-seed record ran 12, 10 and 12 seeds at tt, ss_cold and
       ff_hot on an earlier latch (worst -1, +1, -1 LSB, no miss); the rest did not run
   * - R7
     - A fixed vaz puts the pair in triode at ff, 100 C, 1.08 V (gain 2.6).
     - high
     - vaz from vcm through a pair replica; switch gates driven from vdd.
     - preamp bench at both ends of the range, every corner; make crossings at ff, 100 C, 1.08 V
     - preamp_gain 10.58 to 14.05 over the corners; 12.0 to 12.1 at ff, 100 C, 1.08 V (doc/crossings.md, an earlier latch)
   * - R8
     - Gain that moves with the input common mode moves the stored offset (0.26 mV at ss_cold).
     - high
     - Cascoded pair and regulated tail; gain flat over the range.
     - preamp bench prints gain_flatness_pct; row transfer_mismatch
     - flatness 1.22% (tt), 0.39% (ss_cold), 2.00% (ff_hot), over the plan's 1% at tt and ff_hot since the pair was shortened (R13);
       transfer_mismatch 14 of 15 runs within 1.5 LSB (worst -1 LSB at tt and ff_hot, 0 at ss_cold); seed 5 at ss_cold stopped with "Timestep too small" and is listed in signoff/pending
   * - R9
     - vaz and vrl carry the array's switched capacitors at enable; benches loaded them with a few pF.
     - high
     - Array loads switched by az and azo in every bench; vaz buffered; first auto-zero held until
       the lines settle.
     - column bench from enable; startup bench with bench/array_load.inc
     - function 0 LSB on both lines at every corner; bias_startup 5.97 to 6.85 us
   * - R10
     - Clock quantization decides the model agreement by chance of phase.
     - medium
     - Delay over 8 crossings spread evenly over one clock period; worst for the row, means for the
       agreement.
     - decision bench; tests/test_measure.py delay cases
     - decision_delay worst 313 ns (ss_cold); the agreement is open (model not built)
   * - R11
     - NMOS or CMOS storage switches leak about 3 nA at 100 C and lose the stored offset within the
       reference conversion.
     - high
     - PMOS switches held at vdd when off; vrl at least 0.55 V.
     - hold bench at ff_hot (row hold_ff_hot)
     - see R13
   * - R12
     - 90 offset runs of 2 minutes and full-length lines take 35 minutes or more.
     - medium
     - 5 us offset deck, windowed lines, short block benches.
     - .ci/run prints its wall time
     - 2434 s (commit edaa405, the mismatch row then at tt only) and about 3010 s (commit 061f57b, the row at every corner), both over the 30-minute aim
   * - R13
     - A whole-length 450 mV line at ff_hot read -6 LSB: leakage on the gate and storage nodes.
     - high
     - Each term at its cause (doc/failures.md, with the table of currents): pair 8u/0.5u, narrow
       switches, Cs 2 pF, Cst 450 fF, latch input pair 2u/0.3u.
     - row hold_ff_hot, whose bench prints the drift of inp - inn and lp - ln; make crossings runs
       the same line at tt and ss_cold
     - hold_ff_hot -1 LSB (raw 899), with shifts of 337 uV on the gate nodes and 150 uV on the storage nodes; the half-LSB aim is not reached; -1 LSB at tt and 0 at ss_cold on an
       earlier latch (doc/crossings.md)
   * - R14
     - The noise estimate read 268.4 uVrms against 200.
     - high
     - 150 fF on each preamp output, 20 fF on each latch stage-1 node, Cs 2 pF, Cst 450 fF.
     - row input_noise, every term printed
     - 138.5 uVrms for the code, 128.9 for one comparison (tt)
   * - R15
     - A line converted across an enable drop read valid and 16 LSB off.
     - high
     - The counter takes en; en low clears the held reference and valid; a guard of 256 clocks from
       en to az falling.
     - tb/counter_tb.sv (en low in each phase, az 255 and 256 clocks after en, en high at reset
       release, a reset pulse with en steady); rows enable_drop_tt and enable_recovery_tt
     - 0 failures; the dropped line read valid 0, the next line 0 LSB
   * - R16
     - The vaz and vrl drivers had no stability shown, while their loads change many times over.
     - high
     - Their phase margins printed at both loads.
     - row cm_loop_stability (seven loops and loads)
     - 69.2 to 86.5 deg over the seven loops and three corners
   * - R17
     - Benches read currents from device names, which extraction renames.
     - medium
     - Currents from the benches' own supply sources.
     - preamp and core_dc benches on the extracted core
     - both run on the extracted core; no device probe is left
   * - R18
     - The longest run started last; every deck stepped at 1 ns.
     - medium
     - Each transient deck sets its own maximum step; the hold row first among the project's rows.
     - .ci/run's wall time
     - 2434 s (commit edaa405, the mismatch row then at tt only) and about 3010 s (commit 061f57b, the row at every corner), both over the 30-minute aim; a larger step did not shorten the line decks (doc/failures.md)
   * - R19
     - The vbn line fed nothing and drew 24 uA.
     - low
     - Line, diode and port removed.
     - column and startup benches without it
     - function 0 LSB on both lines at every corner
   * - R20
     - The enable guard, timed to the end of the reference conversion, failed every line bench.
     - high
     - The guard runs from en rising to az falling; every line bench holds its first az 264 clocks.
     - tb/counter_tb.sv cases; all line benches
     - 0 failures; every line valid
   * - R21
     - A vddd-level en on the bias's PMOS gates: gain 8.38 at ff_hot, vdd 1.32 V, vddd 1.08 V.
     - high
     - en level-shifted to vdd inside the bias.
     - rows preamp_gain_supplies_apart and bias_startup_supplies_apart; make crossings
     - preamp gain 10.58 to 10.79 and start-up within 6.85 us at ff_hot with vdd 1.32 V and vddd 1.08 V; no wrong latch decision with the supplies apart either way; the core's inverters on vdd with vddd-level inputs drew 0.62 uA more at that crossing
       (preamp bench, before the latch change), not yet mended
   * - R22
     - With the core drawn, the noise command lost its schematic parts.
     - medium
     - The command lists sampler and bias and includes the core and its parts itself, with the
       core's wire loads from circuit/core_wireload.spice.
     - row input_noise with the core's layout key set; tests/test_noise.py reads Cst from the
       schematic
     - runs on the schematic; tests pass
   * - R23
     - The estimate counted one decision, while the code holds two.
     - high
     - Both the code's noise and one comparison's noise printed under input_uvrms.
     - row input_noise; tests/test_noise.py known frozen and per-decision terms
     - 138.5 uVrms for the code, 128.9 for one comparison (tt)
   * - C1
     - The pair's drain conductance moved the gain with the input common mode; a 5 mV preamp offset
       then shifts the 450 mV crossing, and no row ran the transfer with mismatch.
     - high
     - Cascodes on the pair drains and a tail regulated from a replica.
     - row transfer_mismatch: 450 mV over 5 fixed seeds at every corner, every sample within 1.5 LSB
     - 14 of 15 runs within 1.5 LSB (worst -1 LSB at tt and ff_hot, 0 at ss_cold); seed 5 at ss_cold stopped with "Timestep too small" and is listed in signoff/pending
   * - C2
     - Gate-node leakage drifts the stored level over the 49 us between the crossings at ff_hot.
     - high
     - See R13.
     - row hold_ff_hot
     - -1 LSB (raw 899), with shifts of 337 uV on the gate nodes and 150 uV on the storage nodes; the droop is not in the model yet (model not built)
