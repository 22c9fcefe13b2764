* jujrad channel harness, shared by the conversion benches
* The deck sets tclk, iref_value and range_value, and drives isensor and start.
.include $ROOT/cells/channel.spice

* range change
* None by default. A deck that changes the range sets these after including the
* harness, because the last definition of a parameter wins.
.param t_change = 1
.param tclk_after = {tclk}
.param range_after = {range_value}
.param iref_after = {iref_value}
.param cpin = 1p

* dark zero
* None by default. A deck sets t_dark to the time of the start that runs it; dark is
* then held high for the two counts of that start pulse.
.param t_dark = 1

* review cases: sensor capacitance, extra current drawn out of SUM, and a constant
* current into IN beside the sensor's (dark current, or what a pad leaves)
.param cin = 10p
.param sum_leak = 0
.param in_dark = 0

* supplies
* The chip's ground sits 1.8 V below the simulator's, so SUM runs near 0 V. Each
* kit MIM on SUM carries its current through a 55 mohm top-plate resistor, whose
* 0.55 pV drop at 10 pA is only about 1250 steps of double precision at 1.8 V, and
* the round-off there added up to 2 LSB in range B. Every source below returns to vssa.
.param vground = -1.8
vground vssa 0 {vground}
vdda vdda vssa {vdd}
vddd vddd vssa {vdig}
vssd vssd vssa 0
vgoff_src vgoff_s vssa 2.8
rgoff vgoff_s vgoff 100

* references
* vref is a Norton source. A voltage source there adds a branch current of about
* 10 pA that ngspice must repeat within abstol between Newton iterations, and
* behind the OTA's 1 pF input cap and wide input pair that held range B runs at
* 1 ns steps for minutes.
ivref_src vssa vref {1.8/100}
rref_src vref vssa 100
vth_src vth_s vssa 1.86
rth_src vth_s vth 1k
ibias ibias vssa 1u
iref iref vssa pwl(0 {iref_value} {t_change} {iref_value} {t_change+1u} {iref_after})
rref_out iref vssa 1e15
cref_out iref vssa {cpin}

* diamond sensor, return at vref
rsensor in vref 1.15e13
csensor in vref {cin}

* IN starts at vref. Without this hint the operating point failed at ss_cold in
* range B, with nan on every node and input_esd's XD1 named as the trouble.
.nodeset v(in)={vground+1.8}
isum_leak xchannel.sum vssa {sum_leak}
iin_dark vref in {in_dark}

* logic drive through 100 ohm
* The clock is a clipped sine with edges of about 0.6 % of a period (6 ns in range
* A). A pulse source would plant four breakpoints a period, and each one restarts
* the time step from nothing, which more than doubles the run time.
bclk clk_s vssa v = {vdig}/2 * (1 + tanh(60 * sin(2*pi*(
+ (time < {t_change} ? time/{tclk} : {t_change/tclk} + (time - {t_change})/{tclk_after}) - 0.25))))
rclk clk_s clk 100
vrst rst_s vssa pwl(0 0 {2*tclk} 0 {2*tclk+1n} {vdig})
rrst rst_s rst_n 100
vzero zero_s vssa 0
rzero zero_s zero 100
vdark dark_s vssa pwl(0 0 {t_dark} 0 {t_dark+1n} {vdig} {t_dark+2*tclk} {vdig} {t_dark+2*tclk+1n} 0)
rdark dark_s dark 100
vrange range_s vssa pwl(0 {range_value*vdig} {t_change} {range_value*vdig} {t_change+1n} {range_after*vdig})
rrange range_s range_b 100
rstart start_s start 100

xchannel in vref vth iref ibias vgoff vdda vssa vddd vssd
+ clk rst_n start zero dark range_b
+ code0 code1 code2 code3 code4 code5 code6 code7
+ n0_0 n0_1 n0_2 n0_3 n0_4 n0_5 n0_6 n0_7 n0_8
+ n1_0 n1_1 n1_2 n1_3 n1_4 n1_5 n1_6 n1_7 n1_8
+ valid over under zero_bad n0_dark busy channel

* readout of the output buses, bench only
bcode code 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7) - 255*v(vssa)) / {vdig}
bn0 n0 0 v = (v(n0_0) + 2*v(n0_1) + 4*v(n0_2) + 8*v(n0_3) + 16*v(n0_4)
+ + 32*v(n0_5) + 64*v(n0_6) + 128*v(n0_7) + 256*v(n0_8) - 511*v(vssa)) / {vdig}
bn1 n1 0 v = (v(n1_0) + 2*v(n1_1) + 4*v(n1_2) + 8*v(n1_3) + 16*v(n1_4)
+ + 32*v(n1_5) + 64*v(n1_6) + 128*v(n1_7) + 256*v(n1_8) - 511*v(vssa)) / {vdig}

.csparam tclk = {tclk_after}
