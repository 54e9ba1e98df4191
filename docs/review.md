# Review table

One row for each finding of the design review (R1 to R12) and of the second reading of the plan (C1,
C2), with the test or run that covers it and what it gave. The findings themselves, with their
failing cases and fixes, are in doc/design_review.rst. Runs are schematic simulations at tt unless a
corner is named. Items marked open are listed in signoff/pending.

| finding | test or run | result |
|---|---|---|
| R1 window clamps the code | column and transfer benches print raw_code; tests/test_measure.py (known window gives code 900, one step late gives +1) | raw_code 16 on every line at tt (450, 250 and 50 mV); tests pass |
| R2 stale decision | tb/counter_tb.sv (stale high at cal and conv, no trip, reset mid-line, clamps; `make logic-bench`); column_stale bench, row function_stale_tt | 0 failures; dec was high when cal rose and both lines still gave 0 LSB |
| R3 noise terms | noise command prints each term and input_uvrms; tests/test_noise.py (kT/C of 1 pF is 64.4 uV) | open: 268.4 uVrms against 200, the latch term (185 uV) and the preamp terms (107 and 127 uV) over the plan |
| R4 offset at every corner | offset bench, 30 seeds at tt, ss_cold and ff_hot (row residual_offset) | mean -/+ 3 sigma: -1.75 to 1.57 mV (tt), -1.45 to 1.42 mV (ss_cold), -2.05 to 1.96 mV (ff_hot), within 5 mV |
| R5 model sees correction errors | model test with a known a_p/a_n mismatch | open: the model is not built yet |
| R6 Cs ratio at 450 mV | transfer at 450 mV over 30 seeds, a make target outside CI | open: not built yet |
| R7 fixed vaz | preamp bench at both ends of the range, every corner | gain 12.98/12.98 (tt), 14.95/14.88 (ss_cold), 10.91/10.91 (ff_hot); the supply and temperature crossings are not run yet |
| R8 gain flatness | preamp bench, gain_flatness_pct; transfer on the worst-offset seed | flatness 0.03% (tt), 0.49% (ss_cold), 0.01% (ff_hot); the worst-seed transfer is open, not built yet |
| R9 array load at enable | array loads switched by az and azo in the column, decision and offset decks; startup bench | column from enable meets function_tt; bias settles in 3.43 us (tt) |
| R10 clock quantization | decision bench, 8 crossings over one clock period; tests/test_measure.py delay cases | delay 138 to 182 ns at tt, mean 160 ns; worst 188 ns at ss_cold; the model agreement is open (model not built) |
| R11 hold at ff_hot | hold bench at ff_hot (row hold_ff_hot): one 450 mV line with its whole-length signal ramp | open: -6 LSB (code 894); it was -31 LSB before the preamp output clamp; gate tunnelling of the pair and switch leakage leave about 37 pA between the gate nodes |
| R12 CI time | .ci/run prints its wall time | 1142 s on 8 cores for the whole run on a clean clone |
| C1 pair headroom and flatness | preamp bench; a 450 mV transfer run with a 3-sigma preamp offset at every corner | fixed in the preamp (cascodes and a regulated tail, flatness above); the gated 3-sigma transfer run is open, not built yet |
| C2 leakage over the real 50 us | hold bench at ff_hot, judged to 1.5 LSB (row hold_ff_hot); droop in the model | the case held: -31 LSB at first, -6 LSB with the output clamp, still unmet and listed; the model is not built yet |
