# Groundquiet

Groundquiet is one column of a column-parallel 10-bit single-slope ADC for a CMOS image sensor, on
IHP SG13G2 at 1.2 V. The pixel level arrives AC-coupled on two 3 pF sampling capacitors and is
compared with a shared ramp that falls 500 uV per 50 ns clock. An NMOS preamp with output-storage
auto-zero and a two-stage latch, whose first stage draws constant current, make the decision. A
SystemVerilog counter measures the latch's residual offset plus the comparator's delay in a 64-step
reference conversion and subtracts it from the signal conversion (hybrid offset compensation).

```
 pix ──┤Cs├── inp ─┐                                               bias (one per array):
               sw(az)─ vaz    ┌─────────┐ outp ┤Cst├── lp ┐         constant-gm core with start-up,
 ramp ─┤Cs├── inn ─┤          │ preamp  │ outn ┤Cst├── ln ┤         vcm, vaz (pair replica), vrl,
               sw(az)─ vaz    │ NMOS    │           sw(azo)─ vrl    vbp, vbl; en (level-shifted) low: off
                              │ pair    │      ┌────────────┐
     sampler                  └─────────┘      │ latch       │ dec   ┌───────────────────┐
                                 preamp azstore│ stage 1 vdd ├──────►│ counter           │─► code[9:0]
                                               │ stage 2 vddd│◄─ clk │ en guard, az→azo, │─► valid
                              └──── core (drawn) ──────────┘  en ──►│ cal, conv         │─► range_err
                                                                      └───────────────────┘
```

## Blocks

| block | file | content |
|---|---|---|
| sampler | circuit/sampler.spice | two 3 pF cap_cmim, narrow PMOS auto-zero switches to vaz, gate driver on vdd |
| preamp | circuit/preamp.spice | cascoded 8u/0.5u NMOS pair in weak inversion, tail regulated from a replica, PMOS current-source loads, triode devices to vcm, 150 fF noise capacitors on the outputs, output clamp |
| azstore | circuit/azstore.spice | two 900 fF storage capacitors, narrow PMOS switches to vrl, driver on vdd |
| latch | circuit/latch.spice | stage 1 on vdd at a constant 3 uA with reset and a tail catch at vrl; set-reset stage 2 on vddd, its set gates coupled from stage 1 and reset to a replica level while clk is high, its keepers on while clk is high |
| bias | circuit/bias.spice | en level shifter, constant-gm core on a kit resistor, start-up, vcm, vaz and vrl drivers sized for the array's loads (vrl with a sink helper) |
| core, column | circuit/core.spice, circuit/column.spice | preamp + azstore + latch (the drawn cell); sampler + core |
| core layout | layout/core.tcl | Magic script from the kit's device generators: common-centroid preamp pair, mirrored latch, matched loads |
| counter | rtl/counter.sv | en synchroniser and 768-clock guard, az delayed 8 clocks into azo, down/up count, arm-then-stop, range_err, clamp |

## Results

The figures below come from the clean-clone run of `.ci/run` named in doc/datasheet.md, with the core
(preamp, storage capacitors, latch) extracted from its drawn layout and the sampler and bias as
schematics; the noise estimate and the latch deck run on the schematic; the model's rows run the
real-number model with parameters from block runs of those netlists. `signoff run signoff/core.toml` gives SIGNOFF PASS and `signoff run
signoff/groundquiet.toml` SIGNOFF OPEN. Every locked row is met at every corner it names; three of
the project's rows miss and are listed in signoff/pending with their figures, each on the one
crossing of the decision deck's eight that lies nearest the latch threshold, which the latch's
first stage decides only late in the low phase: decision_setup_apart (dec 0.42 ns before its edge at
ff_hot with vdd 1.32 V and vddd 1.08 V), decision_setup_slow_hot (0.60 ns on slow devices at 100 C)
and decision_dec_still_slow_hot (dec crossing just after an edge there, once in each supply case).
The whole run took 368.8 core-minutes against the project's 200.

| figure | limit | worst corner | tt | bench |
|---|---|---|---|---|
| column code error, 450 then 50 mV, from enable | within 1.5 LSB | 0 LSB at every corner | 0, 0 LSB | column |
| the same with a stale high decision at each cal (R2) | within 1.5 LSB | | 0, 0 LSB | column_stale |
| transfer error at 50, 250, 450 mV | within 1.5 LSB | 0 LSB at every corner | 0, 0, 0 LSB | transfer |
| crossing shift between the conversions, 450 mV line (R26) | within 0.5 LSB | -0.042 LSB (tt) | -0.042 LSB | transfer |
| transfer error and crossing shift at 450 mV over 3 mismatch seeds at ff_hot, the model's worst corner (C1) | within 1.5 LSB; within 0.5 LSB | code 0 LSB on all 3 seeds; shift 0.009, 0.003, -0.171 LSB | | transfer |
| one 450 mV line with its whole-length signal ramp (R13): code error, crossing shift | within 1.5 LSB; within 0.5 LSB | 0 LSB; 0.315 LSB (ff_hot only) | | hold |
| vaz and vrl settling when the first az and azo fall, array as built (R24) | 1 mV | 0.050 mV (ff_hot) | 0.017 mV | column |
| en dropped within a line: that line's valid, the next line's error (R15) | 0; within 1.5 LSB | | 0; 0 LSB | column_enable |
| preamp gain at both ends of the input range | 8 to 20 | 10.59 (ff_hot) to 14.05 (ss_cold) | 12.14, 12.29 | preamp, core_dc |
| the same with vdd 1.32 V and vddd 1.08 V (R21) | 8 to 20 | 10.59 (ff_hot) | | preamp |
| decision delay, worst of 8 crossings | 500 ns | 319.3 ns (ss_cold) | 288.0 ns, mean 266.1 ns | decision |
| the same with vdd 1.32 V and vddd 1.08 V at every corner, and on slow devices at 100 C with both supplies at 1.08 V and with vdd 1.32 V (project rows) | 500 ns | 356.8 ns (slow devices, 100 C, both at 1.08 V); 281.8 ns (ss_cold, supplies apart) | 275.5 ns | decision |
| dec before the sampling edge, worst decision of the decision deck; the same with the supplies apart; on slow devices at 100 C (project rows) | at least 0.84 ns | 0.91 ns (ff_hot); 0.42 ns (ff_hot), missed; 0.60 ns, missed | 2.27 ns; 2.78 ns | decision |
| dec before the sampling edge in each conversion of the transfer decks; clock-high phases in which dec moved (project rows) | at least 0.84 ns; 0 | 6.14 ns (tt); 0 at every corner | 6.14 ns; 0 | transfer |
| clock-high phases in which dec moved, decision deck, equal supplies and apart; on slow devices at 100 C | 0 | 0 at every corner; 1 in each supply case, missed | 0 | decision |
| residual offset, mean -/+ 3 sigma of 30 seeds | 5 mV | -2.36 to 2.10 mV (ff_hot) | -2.18 to 1.97 mV | offset |
| ramp-line disturbance | 100 uV | 12.89 uV (ff_hot) | 12.65 uV | decision |
| column power, preamp and latch, both supplies | 10 uW at tt | | 8.823 uW | decision |
| analog supply current variation across a decision | aim 10% | 5.41% (ss_cold) | 3.11% | decision |
| input-referred noise estimate: corrected code, one comparison | 200 uVrms at tt | | 139.8, 121.6 uVrms | noise |
| phase margin, four loops at two loads each (vcm, vaz, vrl, preamp tail) | 45 deg | 70.5 deg (ff_hot) | 72.7 deg | cmloop |
| bias start-up, after enable and after a supply ramp | 10 us | 9.80 us (ff_hot) | 9.04 us | startup |
| the same with vdd 1.32 V and vddd 1.08 V (R21) | 10 us | 9.80 us (ff_hot) | | startup |
| latch with the supplies apart: wrong decisions; dec moving while clk is high (R27) | 0; 0 | 0; 0 | 0; 0 | latch |
| counter reset test, unknown outputs | 0 | | 0 | reset |
| drawn core: DRC, LVS, gain through the extracted core | clean, match, 8 to 20 | 10.59 (ff_hot) to 14.05 | 12.14, 12.29 | core.toml |
| drawn core area | reported | 22,068 um2 | | core.toml |
| model against transistors, mean delay of 8 crossings: misfit over the larger of 15% and 50 ns | at most 1 | 0.5 (every corner) | 0.5 | model |
| model: worst corrected code error over 4095 inputs in quarter-LSB steps | within 1.5 LSB (project) | -1 LSB (ss_cold) | -0.75 LSB | linearity |
| model: INL, DNL (endpoint fit, from the transition levels) | reported | 0.61, 1.00 LSB (ss_cold, code 283 missing) | 0.14, 0.25 LSB | linearity |
| model: fixed-pattern noise at 450 mV, sigma of 30 seeds | aim 0.5 LSB | | 0.450 LSB | fpn |
| model: crossing shift of each seed's whole-length 450 mV line, 30 seeds at tt, 10 at each extreme | within 0.5 LSB (project) | 0.489 LSB (ff_hot) | -0.110 to 0.320 LSB | fpn |
| logic bench: the counter around the model, failed checks | 0 | | 0 | logic (make logic-run) |
| counter through the stock OpenROAD flow: route violations; slack slow, fast | 0; at least 0 ns | 0; 0.271, 0.115 ns | | flow |
| counter area, power at 20 MHz (typical, the logic bench's activity) | reported | 4447 um2, 68.4 uW | | flow |
| column area: drawn core, sampling capacitors and counter | reported | 30,511 um2 | | |
| planted faults caught (vcm ladder, crossed pair half, Cs a decade large, guard one clock short) | 4 of 4 | 4 of 4 | | faults |

Offsets are before digital correction; code and transfer errors are after it. The crossings of the
specification's ranges (supplies apart, fast and hot at 1.08 V, passives against transistors) were
run outside CI by `make crossings` (doc/crossings.md), and the 450 mV transfer over mismatch seeds by
`make transfer-seeds` (doc/transfer_seeds.md, which did not finish all 30 seeds); both records come
from earlier versions of the latch and the capacitors and were not run again.

## Use

The project needs the sign-off command `signoff` (installed on the chip machine with ngspice 45,
Icarus Verilog, Magic and the IHP SG13G2 kit under $PDK_ROOT). It is the project's sign-off: its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item
is listed in signoff/pending.

```
make layout     # the drawn core from layout/core.tcl into build/layout/core.gds
make column     # the whole column at tt on the extracted core: two windowed lines, printing the codes
make logic      # the counter's unit bench, reset test, cosim, and the logic bench around the model
make check      # what CI runs: counter build, logic benches, Python tests, the layout, then
                # signoff run on signoff/core.toml and on signoff/groundquiet.toml, whole
make crossings       # outside CI: each block's shortest bench at the crossings of the ranges
make transfer-seeds  # outside CI: the 450 mV transfer over 30 mismatch seeds at each corner
make plots layout-png  # the datasheet's plots and the layout picture (matplotlib, KLayout)
make flow            # the counter through the stock OpenROAD flow (work area build/flow)
make kick-pair       # outside CI: the array estimate of the ramp disturbance (design review R28)
```

`.ci/run` installs make, python3 and python3-venv where they are missing, checks for the EDA tools,
installs the Python packages (numpy, scipy, pytest) into a virtual environment under build/, calls
`make check`, and prints signoff/pending, its core-minutes (user plus system time of every child)
and its wall time.

## Layout of the repository

circuit/ holds one block a file, layout/ the core's Magic script, bench/ the ngspice decks, rtl/ and
tb/ the counter and its Icarus benches, measure/ the Python measurement scripts (tests in tests/,
planted faults in tests/faults/), signoff/ the two configurations, the locked limits copies and the
pending list, and doc/ the datasheet, the design review table, the failure notes, the crossing and
mismatch records and the plots.
