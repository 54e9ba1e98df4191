# Groundquiet column comparator: datasheet

Every figure here is from a schematic simulation of the transistor netlists with junction areas and
estimated wire loads (no layout is drawn yet), taken from one `signoff run signoff/groundquiet.toml`
(the run of `.ci/run` on a clean clone) unless another run is named. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, worst-case
resistors and capacitors), ff_hot (ff, 1.32 V, 100 C, best-case). Both supplies move together; their
crossings have not been run yet.

## Ports

| port | direction | level | function |
|---|---|---|---|
| pix | in | about 0.9 V, falls by vin (0 to 500 mV) | pixel level, AC-coupled through Cs |
| ramp | in | 500 uV a clock, 2 kOhm onto 5 pF | shared ramp line |
| clk | in | vddd logic, 20 MHz | latch resets while high, decides when it falls |
| az, azo | in | vddd logic | input and storage auto-zero; azo comes from the counter, az delayed 8 clocks |
| dec | out | vddd logic | 1 when the ramp has fallen further than the pixel since auto-zero |
| vaz, vcm, vrl, vbn, vbp, vbl | in | from the bias | auto-zero level, output common mode, latch reset level, currents |
| vdd, vddd, vss | supply | 1.08 to 1.32 V | analog, latch stage 2 and logic, ground |

Counter (rtl/counter.sv): clk, rst_n, az, cal, conv, dec in; azo, dec_q, code[9:0], valid, range_err
out. code = k_sig - k_ref clamped to 0..1023; valid after a complete reference conversion.

## Figures by corner

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| column code error, 450 / 50 mV lines (LSB) | within 1.5 | 0 / 0 | 0 / 0 | 0 / 0 |
| transfer error at 50 / 250 / 450 mV (LSB) | within 1.5 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| preamp gain, top / bottom of the input range | 8 to 20 | 12.98 / 12.98 | 14.95 / 14.88 | 10.91 / 10.91 |
| preamp gain flatness over the range (%) | plan 1 | 0.03 | 0.49 | 0.01 |
| decision delay, worst / mean of 8 (ns) | 500 | 182 / 160 | 188 / 166 | 182 / 160 |
| residual offset before correction, mean -/+ 3 sigma of 30 seeds (mV) | within 5 | -1.75 / 1.57 | -1.45 / 1.42 | -2.05 / 1.96 |
| ramp-line disturbance (uV) | 100 | 21.9 | 21.5 | 22.8 |
| analog supply current variation across a decision (%) | aim 10 | 0.52 | 0.89 | 1.24 |
| column power (uW) | 10 at tt | 4.96 | 3.56 | 7.16 |
| phase margin, vcm regulator / preamp tail loop (deg) | 45 | 85.0 / 79.7 | 87.8 / 80.4 | 83.2 / 79.6 |
| bias settling after enable / after a supply ramp (us) | 10 | 3.19 / 3.43 | 3.78 / 3.71 | 3.36 / 3.57 |
| whole-length 450 mV line (hold, LSB) | within 1.5 | | | -6, unmet |

The column power at ss_cold and ff_hot comes from the same run's decision deck;
the row judges tt only. Offsets are input-referred before the digital correction; code and transfer
errors are after it, quantization included.

## Noise estimate at tt

The noise command of the same run (schematic, tt):

| term | uVrms at the pixel |
|---|---|
| sampling capacitors' kT/C, both sides | 94.1 |
| preamp noise frozen on the storage capacitors at azo release | 106.5 |
| preamp noise during conversion | 127.2 |
| storage switches' kT/C over the gain | 38.0 |
| latch first stage at the decision | 185.0 |
| root-sum-square | 268.4 (limit 200, unmet) |

The bench's own sources (pixel follower and ramp line) add 70.5 uV, reported apart. ngspice has no
periodic noise analysis, so this is an estimate from .noise of the blocks plus kT/C.

## Plots

![A 450 mV line at tt](column_line.png)

The reference conversion trips near 9.7 us and the windowed signal conversion near 15.4 us; the
counter's raw result is 16 and the code 900 (docs/plots.py, from the column run at tt).

![Decision delay over one clock period](decision_delay.png)

## Area

Not measured yet: the core is not drawn.
