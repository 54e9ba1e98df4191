Design review
=============

The plan was reviewed by reading before any circuit was drawn (R1 to R12), by a second reading of the
plan against the specification (C1, C2), once the first whole column had been read and run
(R13 to R23), once the drawn core had been read and run (R24 to R33), and by a reading of the
revised plan (R34 to R38); R39 comes from runs of the decision deck with the supplies apart. Each row gives the failing case, its severity, the fix taken into the design, the test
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
     - -2.18 to 1.97 mV (tt), -1.69 to 1.92 mV (ss_cold), -2.36 to 2.10 mV (ff_hot); the deck reads dec as the
       counter samples it (doc/failures.md)
   * - R5
     - A model with one coupling factor and constant gain, delay and offset shows no error after
       correction by construction.
     - medium
     - Separate a_p and a_n; A, tau and vos at both ends of the common-mode range, per corner and seed.
     - tests/test_model.py: a known a_p/a_n mismatch at 450.1 mV moves the trip from step 901 to 904,
       and swapped to 897; whole lines on the model with a known mismatch shift the crossing by
       -3.607 and +3.593 LSB (codes 903 and 896); the linearity and fpn commands, whose
       parameters come from block runs at each corner and seed (model/params.py, droop rates
       included)
     - tests pass; model_transfer met at every corner (worst -0.75, -1 and +0.75 LSB at tt, ss_cold and ff_hot); fpn_shift -0.110 to 0.320 LSB over the 30 seeds at tt
   * - R6
     - 400 fF sampling capacitors: their ratio moves the 450 mV crossing by 0.78 LSB at one sigma.
     - high
     - Cs of 1 pF, now 3 pF, a side; column gain mismatch reported by the fixed-pattern-noise row (see
       R32 for what the ratio moves).
     - make transfer-seeds (30 seeds at 450 mV at each corner, doc/transfer_seeds.md); the model's
       fpn rows (30 seeds at tt, 10 at each extreme); rows transfer_mismatch and
       transfer_mismatch_shift (3 seeds at ff_hot on the transistors, in CI)
     - transfer_mismatch 0 LSB on all 3 seeds at ff_hot, transfer_mismatch_shift 0.009, 0.003 and -0.171 LSB; the 30-seed record (doc/transfer_seeds.md) ran 12, 10
       and 12 seeds on an earlier latch with 2 pF Cs (worst -1, +1, -1 LSB, no miss) and was not run again
   * - R7
     - A fixed vaz puts the pair in triode at ff, 100 C, 1.08 V (gain 2.6).
     - high
     - vaz from vcm through a pair replica; switch gates driven from vdd.
     - preamp bench at both ends of the range, every corner; make crossings at ff, 100 C, 1.08 V
     - preamp_gain 10.59 to 14.05 over the corners; 12.0 to 12.1 at ff, 100 C, 1.08 V (doc/crossings.md, an earlier latch)
   * - R8
     - Gain that moves with the input common mode moves the stored offset (0.26 mV at ss_cold).
     - high
     - Cascoded pair and regulated tail; gain flat over the range.
     - preamp bench prints gain_flatness_pct; row transfer_mismatch
     - flatness 1.22% (tt), 0.41% (ss_cold), 1.92% (ff_hot), over the plan's 1% at tt and ff_hot since the pair was shortened (R13);
       transfer_mismatch 0 LSB on all 3 seeds at ff_hot, transfer_mismatch_shift 0.009, 0.003 and -0.171 LSB; transfer_shift -0.042, -0.042 and -0.027 LSB
   * - R9
     - vaz and vrl carry the array's switched capacitors at enable; benches loaded them with a few pF.
     - high
     - Array loads switched by az and azo in every bench; vaz buffered; first auto-zero held until
       the lines settle.
     - column bench from enable; startup bench with bench/array_load.inc (rebuilt, R24)
     - function 0 LSB on both lines at every corner; bias_startup 8.51 to 9.80 us; bias_settle 0.017 to
       0.050 mV
   * - R10
     - Clock quantization decides the model agreement by chance of phase.
     - medium
     - Delay over 8 crossings spread evenly over one clock period; worst for the row, means for the
       agreement.
     - decision bench; tests/test_measure.py delay cases
     - decision_delay worst 319.3 ns (ss_cold); model_delay_agreement (means of the 8 delays on the model and
       on the transistors) 0.5 at every corner; the 8 delays agree within 0.05 ns but where the model decides one clock early (four crossings of eight at each corner)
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
     - 1547 s wall time, 169.5 core-minutes (see R30)
   * - R13
     - A whole-length 450 mV line at ff_hot read -6 LSB: leakage on the gate and storage nodes.
     - high
     - Each term at its cause (doc/failures.md, with the table of currents): pair 8u/0.5u, narrow
       switches, latch input pair 2u/0.3u; then the latch tail catch, Cst 900 fF and Cs 3 pF (R26).
     - row hold_ff_hot, whose bench prints the drift of inp - inn and lp - ln; make crossings runs
       the same line at tt and ss_cold
     - hold_ff_hot 0 LSB; hold_shift_ff_hot 0.315 LSB: 129.3 uV on the gate nodes, 45.5 uV on the
       storage nodes, -17.1 uV else; the lines at tt and ss_cold ran on an earlier latch
       (doc/crossings.md, -1 and 0 LSB) and not again
   * - R14
     - The noise estimate read 268.4 uVrms against 200.
     - high
     - 150 fF on each preamp output, 20 fF on each latch stage-1 node, Cs 3 pF, Cst 900 fF.
     - row input_noise, every term printed
     - 139.8 uVrms for the code, 121.6 for one comparison (tt)
   * - R15
     - A line converted across an enable drop read valid and 16 LSB off.
     - high
     - The counter takes en; en low clears the held reference and valid; a guard from en to az
       falling, 256 clocks in the plan and 768 in the product (R24).
     - tb/counter_tb.sv (en low in each phase, az 255 and 256 clocks after en, en high at reset
       release, a reset pulse with en steady); rows enable_drop_tt and enable_recovery_tt
     - 0 failures; the dropped line read valid 0, the next line 0 LSB
   * - R16
     - The vaz and vrl drivers had no stability shown, while their loads change many times over.
     - high
     - Their phase margins printed at both loads.
     - row cm_loop_stability (four loops at two loads each)
     - 70.5 to 111.0 deg over the four loops at two loads each and three corners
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
     - 1547 s wall time (R30); a larger step did not shorten the line decks (doc/failures.md)
   * - R19
     - The vbn line fed nothing and drew 24 uA.
     - low
     - Line, diode and port removed.
     - column and startup benches without it
     - function 0 LSB on both lines at every corner
   * - R20
     - The enable guard, timed to the end of the reference conversion, failed every line bench.
     - high
     - The guard runs from en rising to az falling; every line bench from enable holds its first az
       776 clocks (guard 768, R24), every deck from the bias's operating point 24 clocks (guard 16, R37).
     - tb/counter_tb.sv cases; all line benches
     - 0 failures; every line valid
   * - R21
     - A vddd-level en on the bias's PMOS gates: gain 8.38 at ff_hot, vdd 1.32 V, vddd 1.08 V.
     - high
     - en level-shifted to vdd inside the bias.
     - rows preamp_gain_supplies_apart and bias_startup_supplies_apart; make crossings
     - preamp gain 10.59 to 10.79 and start-up within 9.80 us at ff_hot with vdd 1.32 V and vddd 1.08 V; no wrong latch decision with the supplies apart either way; the core's inverters on vdd with vddd-level inputs drew 0.62 uA more at that crossing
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
     - the model's fpn rows (a whole-length 450 mV line on 30 seeds at tt and 10 at each extreme, each
       seed's gain and offset at both ends of the range from its own block runs); rows
       transfer_mismatch and transfer_mismatch_shift on the transistors (3 seeds at ff_hot)
     - transfer_mismatch 0 LSB on all 3 seeds at ff_hot, transfer_mismatch_shift 0.009, 0.003 and -0.171 LSB; on the model every seed within 0.5 LSB (worst 0.320 LSB at tt, 0.489 LSB at ff_hot); with the latch before, seed 26 at tt read -2.03 LSB, its gain 15.58 at the top of the range and 20.11 at the bottom with a 3.6 mV offset (doc/failures.md)
   * - C2
     - Gate-node leakage drifts the stored level over the 49 us between the crossings at ff_hot.
     - high
     - See R13.
     - row hold_ff_hot
     - -1 LSB (raw 899), with shifts of 337 uV on the gate nodes and 150 uV on the storage nodes,
       before R13's fix; the model carries both droop rates from line-like hold runs (model/params.py)
   * - R24
     - The array load had the first cut's sizes and put every capacitor to ground; vrl stored the
       latch's input common mode about 0.5 V high, and with the real load vrl took 21.5 us and vaz
       12.8 us to settle.
     - high
     - bench/array_load.inc from the blocks' own sizes, each capacitor between the nodes it joins,
       the other columns' ramp-side Cs on a copy of the ramp line; vaz driver with a 48 uA output,
       vrl driver with a 24 uA sink and a dead-zone sink helper; the enable guard at 768 clocks, so
       the first az lasts 776 clocks from enable.
     - tests/test_array_load.py (sizes, counts and wiring against the netlists and
       circuit/core_wireload.spice); startup, cmloop and every line deck with the load; row
       bias_settle
     - tests pass; bias_startup 8.51 to 9.80 us; phase margins 70.5 to 110.9 deg; bias_settle 0.017,
       0.029 and 0.050 mV (tt, ss_cold, ff_hot); function 0 LSB on both lines at every corner
   * - R25
     - The line decks returned the ramp and the pixel while az was closed; the ramp was still 3.7 to
       7.5 mV off when the second az fell.
     - high
     - A timing rule: the ramp at rest 10 clocks and the pixel at its new reset level 2 clocks before
       az rises, both held until az falls (datasheet, Timing).
     - bench/line.inc (tsr, tsp), used by every line deck; the column deck prints the array ramp
       line's error when the first az falls
     - every line deck keeps the rule; array_ramp_settle_mv 0.08 (tt), 0.20 (ss_cold), 0.15 mV (ff_hot)
   * - R26
     - Inputs of whole LSBs hide a crossing shift of up to 1 LSB: the hold line at ff_hot shifted
       0.973 LSB and read -1 LSB; the drawn core's inp carried 0.5 fF more than inn.
     - high
     - Rows on the shift itself; the core redrawn so that each pair's nets balance; the hold
       leakage cut at its causes: the latch tail catch (XMC), Cst 900 fF, Cs 3 pF (doc/failures.md,
       with the device table and the three attempts).
     - measure/hold.py (tests/test_hold.py: known shift, both signs, garbled input); rows
       transfer_shift (450 mV, every corner) and hold_shift_ff_hot
     - transfer_shift -0.042, -0.042, -0.027 LSB; hold_shift_ff_hot 0.315 LSB, hold_ff_hot 0 LSB
   * - R27
     - Latch stage 2 lost its state in every reset with vddd 0.24 V above vdd: dec moved in all 120
       clock-high phases.
     - high
     - The set gates are coupled from stage 1 and held while clk is high at vset, the gate of a
       replica set device at 0.2 uA, so in reset each set device carries about an eighth of its
       1.5 uA foot whatever the supplies; keepers (on ck1) make stage 2 a whole latch in reset.
     - latch deck prints dec_moves; rows latch_hold_supplies_apart and latch_hold_supplies_apart_low;
       the decision deck's dec_moved_high, rows decision_dec_still and decision_dec_still_apart
     - latch deck 0 at tt and ff_hot (vdd 1.32 V, vddd 1.08 V) and at ss_cold (vdd 1.08 V, vddd
       1.32 V), schematic latch, no wrong decision; decision deck 0 at every corner with equal
       supplies and with vdd 1.32 V and vddd 1.08 V, extracted core (slow devices at 100 C: R39)
   * - R28
     - The disturbance row carries one column, while a row of the image decides together.
     - medium
     - No row (the specification's row is the bench's); the datasheet reports the array estimate
       from the decision deck with and without crossings (bench/decision_still.sp, the pixel stepped
       20 mV up after azo).
     - make kick-pair (measure/kick_pair.py, tests/test_kick_pair.py), at tt on the extracted core
     - 0.823 uV on the bench's line within 5 clocks before to 10 after each crossing (1.047 uV
       over the whole window, at the deck's 12 mV jumps); 148.2 uV for 640 columns deciding in one
       clock on the array's 17.84 pF line, an upper bound that exceeds the bench row's 100 uV.
       The review's 0.04 uV was not reproduced
   * - R29
     - Operating points that did not converge: seed 5 of the mismatch transfer stopped at ss_cold,
       and one run reached its operating point only by the transient fallback.
     - high
     - The seed-5 stop traced to the array load's clamped B-sources, which are now linear; the clock
       starts high so the operating point holds the latch in reset; nodesets point the bias at its
       enabled state (doc/failures.md).
     - row transfer_mismatch at ss_cold (5 seeds then; 3 seeds at ff_hot since the fpn rows took over
       the corners); the whole run's notes
     - all 5 seeds at ss_cold read 0 LSB in the run of commit d68365b; the clean-clone run printed no
       transient-fallback note
   * - R30
     - CI did not fit a 2-core machine: 282 core-minutes.
     - high
     - Decks that judge no start-up start from the bias's operating point with a 16-clock guard;
       the vcm step transient in a deck of its own, outside the rows; a virtual environment.
     - .ci/run prints its core-minutes and wall time
     - 169.5 core-minutes, 1547 s on 8 cores, before the model, its commands and the flow; 277.0
       core-minutes, 2738 s with them (commit a0c4079); 368.8 core-minutes, 3533 s with the decision
       rows of R39 (commit 91d8f08; about 185 minutes on 2 cores, over the 120-minute limit; unmet,
       signoff/pending)
   * - R31
     - .ci/run installed into the system Python, which Debian refuses (PEP 668).
     - medium
     - A virtual environment under build/, first on PATH for every later step.
     - .ci/run from a clean clone with an empty HOME
     - the clean-clone run installs and passes
   * - R32
     - The first round took the Cs ratio as the crossing's gain error; what enters fully is each
       gate node's own capacitance.
     - medium
     - Cs kept large for the hold and the frozen noise; the gate nodes balanced in the layout (R26).
     - the extraction's inp and inn; row transfer_shift
     - inp 9.145 fF, inn 9.154 fF; transfer_shift within 0.043 LSB at every corner
   * - R33
     - Documents that disagreed with the netlists: latch.spice's "1/16", the vcm zero resistor, the
       bias's tail unit, the array load.
     - low
     - Each text corrected against its netlist or a run: the latch comment; the vcm zero resistor
       (about 31 kOhm) in doc/failures.md; the bias unit (1.45 uA at tt, from a DC operating point
       of the schematic bias), with the preamp's regulated tail named as no bias unit; the array
       load's wiring from the redrawn core's extraction, and the capacitor totals in the bias,
       cmloop and line comments for 3 pF and 900 fF.
     - read against the netlists; tests/test_array_load.py
     - the texts named here were read and changed; the architecture's plan still gives the 256-clock
       guard that the product raised to 768 (datasheet, Timing)
   * - R34
     - The array's ramp-side load on the bench's own ramp line would break the rows defined on
       that line (delay, disturbance, model agreement).
     - high
     - The other columns' ramp-side Cs hang on a copy of the ramp line, fed by the same generator.
     - bench/array_load.inc (rcopy); the decision deck
     - ramp_disturbance 12.47 to 12.89 uV; decision_delay worst 319.3 ns (ss_cold)
   * - R35
     - The counter reaches 62 of the 64 correction values.
     - high
     - The end edge takes the trip that the phase's last sample shows, and the start edge arms on
       the sample before the phase, on the ramp's start level; the stale-decision rule of R2 holds.
     - tb/counter_tb.sv cases at -32 and +31 LSB and one step beyond each, in cal and in conv (make
       logic-bench); tb/logic_tb.sv repeats them with the real-number model's offset and delay as
       stimulus (make logic-model, row logic_bench)
     - unit bench 0 failures of 180 checks (the earlier RTL failed 29 of them); logic bench 0
       failures; fault guard_short caught by the logic bench's 767-clock cases. The ends hold as
       offset above -32 LSB and offset plus delay below +31 LSB: the ramp stands at its start level
       through cal's first decision, so a delay of d clocks only shows decisions on that level, and
       -34.9 LSB of offset with 3 clocks of delay reads range_err (logic bench cases; with the
       worst decision delay of 7 clocks the offset may span -32 to about +24 LSB)
   * - R36
     - A planted Cs slip of a few percent cannot fail the model's transfer row.
     - medium
     - The model's planted fault to move the crossing by at least 1.75 LSB at every phase.
     - fault cs_decade_large (tests/faults/cs_decade_large.patch): the ramp-side Cs written a
       decade large moves a_n from 0.9856 to 0.9963 against a_p 0.9880 (coupling run at tt), about
       7 LSB at 450 mV at every phase; fails = spec:model_transfer
     - caught: on the patched copy model_transfer reads -8.25, -7.75 and -9.5 LSB at tt, ss_cold and ff_hot (crossing shift at 450 mV 7.2, 6.6 and 8.4 LSB), clean-clone run of commit 45d485d
   * - R37
     - The CI budget did not close (about 270 core-minutes planned against 200).
     - high
     - See R30; the transfer over mismatch seeds moved onto the model (3 transistor seeds at
       ff_hot in place of 5 at each corner); shorter block runs for the model.
     - .ci/run's printed core time
     - 169.5 core-minutes without the model and the flow; 277.0 core-minutes with them and the model's linearity and fpn commands (clean-clone run of commit a0c4079); 368.8 with the decision rows of R39 (commit 91d8f08; unmet, signoff/pending)
   * - R38
     - One nominal reference phase makes every seed round alike in the planned fpn command.
     - medium
     - Each sample its own phase, drawn uniform in [0, 1) LSB from its seed, and its own droop rates
       from hold runs at its seed (model/params.py).
     - fpn command: rows fixed_pattern_noise, fpn_shift (30 seeds at tt) and fpn_shift_corners (10
       at ss_cold and ff_hot)
     - fixed_pattern_noise 0.450 LSB (sigma of 30 seeds at tt, aim 0.5); fpn_shift -0.110 to 0.320 LSB, fpn_shift_corners 0.023 to 0.174 LSB (ss_cold) and -0.192 to 0.489 LSB (ff_hot)
   * - R39
     - With vdd above vddd, and on slow devices at 100 C, stage 2 was set late or never: no
       decision within 600 ns.
     - high
     - Set gates level-shifted (R27).
     - rows decision_delay_supplies_apart, decision_delay_slow_hot
     - 263.0 to 356.8 ns; three setup rows pending
