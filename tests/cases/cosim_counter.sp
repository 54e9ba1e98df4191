Counter in d_cosim (Icarus): one line, reference trip 37, signal trip 937, code 900
* From the project's root, after
*   iverilog -g2012 -s counter_cosim -o build/rtl/counter_cosim.vvp rtl/counter.sv rtl/counter_cosim.sv
* run: ngspice -b tests/cases/cosim_counter.sp   (exits 1 unless code = 900 and valid = 1)
* 900 = 1110000100b; with the output bits reversed it would read 135
.option num_threads=1

* 20 MHz clock: rising edges at 25 ns + k*50 ns; other inputs move on falling edges
vclk  clk   0 pulse(0 1.2 25n 0.1n 0.1n 24.9n 50n)
* en high before reset release at 100 ns; az falls 798 clocks later, past the 768-clock guard
ven   en    0 pwl(0 0 50n 0 50.1n 1.2)
vrst  rst_n 0 pwl(0 0 100n 0 100.1n 1.2)
vaz   az    0 pwl(0 1.2 40000n 1.2 40000.1n 0)
* cal 64 clocks from 40500 ns, conv 1088 clocks from 44500 ns
vcal  cal   0 pwl(0 0 40500n 0 40500.1n 1.2 43700n 1.2 43700.1n 0)
vconv conv  0 pwl(0 0 44500n 0 44500.1n 1.2 98900n 1.2 98900.1n 0)
* dec high at the K-th edge of a phase holds K counts: 40500 + 36*50 ns, 44500 + 936*50 ns
vdec  dec   0 pwl(0 0 42300n 0 42300.1n 1.2 43800n 1.2 43800.1n 0 91300n 0 91300.1n 1.2)

* bridges and d_cosim each add 1 ns
.model a2d adc_bridge in_low=0.6 in_high=0.6
.model d2a dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n
* path from the root here; a signoff deck gives "$ROOT/build/rtl/counter_cosim.vvp"
.model cnt d_cosim simulation="ivlng" sim_args=["build/rtl/counter_cosim.vvp"]

* vectors list their bits from the most significant down
ain  [clk rst_n en az cal conv dec] [dclk drst den daz dcal dconv ddec] a2d
acnt [dclk drst den daz dcal dconv ddec]
+    [dazo ddecq dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid drerr] cnt
aout [dazo ddecq dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid drerr]
+    [azo dec_q c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid range_err] d2a

.control
tran 5n 99.2u
* azo falls at the 8th edge after az falls: 40375 ns
meas tran azo_fall when v(azo)=0.6 fall=1
meas tran decq_rise when v(dec_q)=0.6 rise=1
meas tran valid_rise when v(valid)=0.6 rise=1
* outputs at 99.1 us, after valid rose at the edge of 98925 ns
meas tran vc9 find v(c9) at=99.1u
meas tran vc8 find v(c8) at=99.1u
meas tran vc7 find v(c7) at=99.1u
meas tran vc6 find v(c6) at=99.1u
meas tran vc5 find v(c5) at=99.1u
meas tran vc4 find v(c4) at=99.1u
meas tran vc3 find v(c3) at=99.1u
meas tran vc2 find v(c2) at=99.1u
meas tran vc1 find v(c1) at=99.1u
meas tran vc0 find v(c0) at=99.1u
meas tran vvalid find v(valid) at=99.1u
meas tran verr find v(range_err) at=99.1u
let code = 512*(vc9 gt 0.6) + 256*(vc8 gt 0.6) + 128*(vc7 gt 0.6) + 64*(vc6 gt 0.6)
let code = code + 32*(vc5 gt 0.6) + 16*(vc4 gt 0.6) + 8*(vc3 gt 0.6) + 4*(vc2 gt 0.6)
let code = code + 2*(vc1 gt 0.6) + (vc0 gt 0.6)
let valid = vvalid gt 0.6
let range_err = verr gt 0.6
let azo_delay_ns = (azo_fall - 40000n) / 1n
let decq_rise_ns = decq_rise / 1n
let valid_rise_ns = valid_rise / 1n
echo "code = $&code"
echo "valid = $&valid"
echo "range_err = $&range_err"
echo "azo_delay_ns = $&azo_delay_ns"
echo "decq_rise_ns = $&decq_rise_ns"
echo "valid_rise_ns = $&valid_rise_ns"
if code ne 900
  echo "FAIL code"
  quit 1
end
if valid ne 1
  echo "FAIL valid"
  quit 1
end
if range_err ne 0
  echo "FAIL range_err"
  quit 1
end
.endc
.end
