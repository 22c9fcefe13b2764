Sequencer d_cosim smoke test, one zero cycle and one conversion in range A

* Run from the project root, where the library path below resolves.
.model sequencer d_cosim simulation="build/sequencer/sequencer_cosim.so"
.model to_logic adc_bridge in_low=0.5 in_high=0.5
.model to_level dac_bridge out_low=0 out_high=1

* Stimulus, 1 MHz clock with rising edges at 0.5 us + k us
vclk clk_v 0 pulse(0 1 0.5u 1n 1n 499n 1u)
vrst rst_v 0 pwl(0 0 2.25u 0 2.251u 1)
vstart start_v 0 pwl(0 0 10.25u 0 10.251u 1 11.25u 1 11.251u 0)
vzero zero_v 0 0
vrange range_v 0 0

* The first start waits for the range A settle time (1536 counts from the edge at 2.5 us). The zero
* de-integration then starts at the edge at 1827.5 us and the conversion's at 2133.5 us. comp rises 14.5
* and 114.5 counts into them, so N0 = 15 + 2 = 17 and N1 = 115 + 2 = 117.
vcomp comp_v 0 pwl(0 0 1842u 0 1842.001u 1 1850u 1 1850.001u 0 2248u 0 2248.001u 1 2255u 1 2255.001u 0)

abridge [clk_v rst_v start_v zero_v range_v comp_v] [clk rst_n start zero range_b comp] to_logic

* Sequencer
adut [clk rst_n start zero range_b comp]
+ [reset_n input_n steer range valid over zero_bad busy
+  code7 code6 code5 code4 code3 code2 code1 code0
+  n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0] sequencer

* Readback
aread [valid busy zero_bad over
+  code7 code6 code5 code4 code3 code2 code1 code0
+  n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0]
+ [valid_v busy_v zero_bad_v over_v
+  c7 c6 c5 c4 c3 c2 c1 c0
+  z8 z7 z6 z5 z4 z3 z2 z1 z0] to_level

.control
set num_threads=1
tran 0.1u 2260u
let code_v = 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
let n0_v = 256*v(z8) + 128*v(z7) + 64*v(z6) + 32*v(z5) + 16*v(z4) + 8*v(z3) + 4*v(z2) + 2*v(z1) + v(z0)
meas tran busy_wait find v(busy_v) at=100u
meas tran n0 find n0_v at=2259u
meas tran code find code_v at=2259u
meas tran valid_end find v(valid_v) at=2259u
meas tran over_end find v(over_v) at=2259u
meas tran zero_bad_end find v(zero_bad_v) at=2259u
meas tran busy_end find v(busy_v) at=2259u
echo "busy_wait = $&busy_wait"
echo "n0 = $&n0"
echo "code = $&code"
echo "valid = $&valid_end"
echo "over = $&over_end"
echo "zero_bad = $&zero_bad_end"
echo "busy = $&busy_end"
.endc

.end
