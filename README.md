# Groundquiet

Groundquiet is one column of a column-parallel 10-bit single-slope ADC for a CMOS image sensor, on
IHP SG13G2 at 1.2 V. The pixel level arrives AC-coupled on two 1 pF sampling capacitors and is
compared with a shared ramp that falls 500 uV per 50 ns clock. An NMOS preamp with output-storage
auto-zero and a two-stage latch, whose first stage draws constant current, make the decision. A
SystemVerilog counter measures the latch's residual offset plus the comparator's delay in a 64-step
reference conversion and subtracts it from the signal conversion (hybrid offset compensation).

```
 pix ──┤Cs├── inp ─┐                                               bias (one per array):
               sw(az)─ vaz    ┌─────────┐ outp ┤Cst├── lp ┐         constant-gm core with start-up,
 ramp ─┤Cs├── inn ─┤          │ preamp  │ outn ┤Cst├── ln ┤         vcm, vaz (pair replica), vrl,
               sw(az)─ vaz    │ NMOS    │           sw(azo)─ vrl    vbn, vbp, vbl; en low: off
                              │ pair    │      ┌────────────┐
     sampler                  └─────────┘      │ latch       │ dec   ┌───────────────────┐
                                 preamp azstore│ stage 1 vdd ├──────►│ counter           │─► code[9:0]
                                               │ stage 2 vddd│◄─ clk │ az → azo, cal,    │─► valid
                              └──────── core ──┴─────────────┘       │ conv, arm-then-stop│─► range_err
                                                                      └───────────────────┘
```

## Blocks

| block | file | content |
|---|---|---|
| sampler | circuit/sampler.spice | two 1 pF cap_cmim, PMOS auto-zero switches to vaz, gate driver on vdd |
| preamp | circuit/preamp.spice | cascoded NMOS pair in weak inversion, tail regulated from a replica, PMOS current-source loads, triode devices to vcm, output clamp |
| azstore | circuit/azstore.spice | two 50 fF storage capacitors, PMOS switches to vrl, driver on vdd |
| latch | circuit/latch.spice | constant-current stage 1 on vdd with reset, set-reset stage 2 on vddd |
| bias | circuit/bias.spice | constant-gm core on a kit resistor, start-up, vcm, vaz, vrl drivers |
| core, column | circuit/core.spice, circuit/column.spice | preamp + azstore + latch; sampler + core |
| counter | rtl/counter.sv | az delayed 8 clocks into azo, down/up count, arm-then-stop, range_err, clamp |

## Results

All figures below are from schematic simulations of the transistor netlists (nothing is drawn or
extracted yet), at the typical corner (tt, 1.2 V, 27 C) unless a corner is named, from the run of
`signoff sim signoff/groundquiet.toml BENCH --corner tt` given in each row. The full list of
unmet rows, with their figures, is signoff/pending.

| figure | limit | result (worst corner) | tt | bench |
|---|---|---|---|---|
| column code error, 450 then 50 mV, from enable | within 1.5 LSB | 0 LSB at every corner | 0, 0 LSB | column |
| the same with a stale high decision at each cal (R2) | within 1.5 LSB | | 0, 0 LSB | column_stale |
| transfer error at 50, 250, 450 mV | within 1.5 LSB | 0 LSB at every corner | 0, 0, 0 LSB | transfer |
| preamp gain at both ends of the input range | 8 to 20 | 10.91 (ff_hot) to 14.95 (ss_cold) | 12.98, 12.98 | preamp |
| preamp gain flatness over the range | plan 1% | 0.49% (ss_cold) | 0.03% | preamp |
| decision delay, worst of 8 crossings | 500 ns | 188 ns (ss_cold) | 182 ns, mean 160 ns | decision |
| residual offset, mean -/+ 3 sigma of 30 seeds | 5 mV | -2.05 to 1.96 mV (ff_hot) | -1.75 to 1.57 mV | offset |
| ramp-line disturbance | 100 uV | 22.8 uV (ff_hot) | 21.9 uV | decision |
| column power, preamp and latch, both supplies | 10 uW | | 4.96 uW | decision |
| analog supply current variation across a decision | aim 10% | 1.24% (ff_hot) | 0.52% | decision |
| input-referred noise, estimate (.noise plus kT/C) | 200 uVrms | | 268.4 uVrms, unmet | noise |
| common-mode loops, phase margin (vcm regulator, preamp tail loop) | 45 deg | 79.6 deg (ff_hot) | 79.7 deg | cmloop |
| bias start-up, after enable and after a supply ramp | 10 us | 3.78 us (ss_cold) | 3.43 us | startup |
| counter reset test, unknown outputs | 0 | | 0 | reset |
| one 450 mV line with its whole-length signal ramp, ff_hot only (hold, R11) | within 1.5 LSB | -6 LSB, unmet | | hold |

The figures come from one `signoff run signoff/groundquiet.toml` on the schematic netlists (the
run of `.ci/run` on a clean clone, 1142 s wall time on 8 cores). Offsets are before digital correction; code
and transfer errors are after it. Not built yet: the real-number model with its delay agreement,
fixed-pattern noise and linearity, the counter's flow, the drawn core and the planted faults.
docs/datasheet.md has the corner figures and plots.

## Use

The project needs the sign-off command `signoff` (installed on the chip machine with ngspice 45,
Icarus Verilog and the IHP SG13G2 kit under $PDK_ROOT). It is the project's sign-off: its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is
listed in signoff/pending.

Two commands do all the work from a clean clone:

```
make column     # the whole column at tt: two windowed lines (450 mV, then 50 mV), printing the codes
make check      # what CI runs: counter build, logic benches, Python tests, then signoff run whole
```

`.ci/run` installs the Python packages (numpy, scipy, pytest), calls `make check`, and prints
signoff/pending and its own wall time.

## Layout of the repository

circuit/ holds one block a file, bench/ the ngspice decks, rtl/ and tb/ the counter and its Icarus
benches, measure/ the Python measurement scripts (tests in tests/), signoff/ the configuration, the
locked limits copy and the pending list, docs/ the datasheet, review table and failure notes.
