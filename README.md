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
| preamp | circuit/preamp.spice | NMOS pair in weak inversion, PMOS current-source loads, triode devices to vcm |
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

RESULTS_TABLE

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
