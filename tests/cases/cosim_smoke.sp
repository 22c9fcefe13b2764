Sequencer d_cosim smoke test, one dark zero and one conversion in range A

* Run from the project root, where the library path below resolves.
.model sequencer d_cosim simulation="build/sequencer/sequencer_cosim.so"
.model to_logic adc_bridge in_low=0.5 in_high=0.5
.model to_level dac_bridge out_low=0 out_high=1

* Stimulus, 1 MHz clock with rising edges at 0.5 us + k us
vclk clk_v 0 pulse(0 1 0.5u 1n 1n 499n 1u)
vrst rst_v 0 pwl(0 0 2.25u 0 2.251u 1)
vstart start_v 0 pwl(0 0 10.25u 0 10.251u 1 11.25u 1 11.251u 0)
vzero zero_v 0 0
vdark dark_v 0 pwl(0 0 10.25u 0 10.251u 1 11.25u 1 11.251u 0)
vrange range_v 0 0

* rst_n is released through two flops, so the range A settle wait of 1536 counts runs from the edge at 4.5 us.
* The first start, with dark, waits for it. The zero de-integration then starts at the edge at 1829.5 us and the
* conversion's at 2135.5 us. comp rises 14.5 and 114.5 counts into them, so N0 = 15 + 2 = 17 and
* N1 = 115 + 2 = 117.
vcomp comp_v 0 pwl(0 0 1844u 0 1844.001u 1 1852u 1 1852.001u 0 2250u 0 2250.001u 1 2257u 1 2257.001u 0)

abridge [clk_v rst_v start_v zero_v dark_v range_v comp_v] [clk rst_n start zero dark range_b comp] to_logic

* Sequencer
adut [clk rst_n start zero dark range_b comp]
+ [reset_n input_n steer range valid over under zero_bad n0_dark busy
+  code7 code6 code5 code4 code3 code2 code1 code0
+  n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0
+  n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0] sequencer

* Readback
aread [valid busy zero_bad over under n0_dark
+  code7 code6 code5 code4 code3 code2 code1 code0
+  n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0
+  n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0]
+ [valid_v busy_v zero_bad_v over_v under_v n0_dark_v
+  c7 c6 c5 c4 c3 c2 c1 c0
+  z8 z7 z6 z5 z4 z3 z2 z1 z0
+  m8 m7 m6 m5 m4 m3 m2 m1 m0] to_level

.control
set num_threads=1
tran 0.1u 2262u
let code_v = 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
let n0_v = 256*v(z8) + 128*v(z7) + 64*v(z6) + 32*v(z5) + 16*v(z4) + 8*v(z3) + 4*v(z2) + 2*v(z1) + v(z0)
let n1_v = 256*v(m8) + 128*v(m7) + 64*v(m6) + 32*v(m5) + 16*v(m4) + 8*v(m3) + 4*v(m2) + 2*v(m1) + v(m0)
meas tran busy_wait find v(busy_v) at=100u
meas tran n0 find n0_v at=2261u
meas tran n1 find n1_v at=2261u
meas tran code find code_v at=2261u
meas tran valid_end find v(valid_v) at=2261u
meas tran over_end find v(over_v) at=2261u
meas tran under_end find v(under_v) at=2261u
meas tran zero_bad_end find v(zero_bad_v) at=2261u
meas tran n0_dark_end find v(n0_dark_v) at=2261u
meas tran busy_end find v(busy_v) at=2261u
echo "busy_wait = $&busy_wait"
echo "n0 = $&n0"
echo "n1 = $&n1"
echo "code = $&code"
echo "valid = $&valid_end"
echo "over = $&over_end"
echo "under = $&under_end"
echo "zero_bad = $&zero_bad_end"
echo "n0_dark = $&n0_dark_end"
echo "busy = $&busy_end"
.endc

.end
