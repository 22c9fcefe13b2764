* jujrad channel: input protection, leaf blocks, level shifters, kit buffers and the sequencer
* Digital pins are 1.2 V analog nodes. Every input but the clock passes a kit buffer
* before its bridge, and each switch control passes a kit buffer and a level shifter.
* The bridges work in the simulator's absolute volts, so a bench whose ground is not
* node 0 gives its offset as vground.
.param vground = 0

.subckt channel in vref vth iref ibias vgoff vdda vssa vddd vssd
+ clk rst_n start zero dark range_b
+ code0 code1 code2 code3 code4 code5 code6 code7
+ n0_0 n0_1 n0_2 n0_3 n0_4 n0_5 n0_6 n0_7 n0_8
+ n1_0 n1_1 n1_2 n1_3 n1_4 n1_5 n1_6 n1_7 n1_8
+ valid over under zero_bad n0_dark busy

* input protection
xesd in in_switch vref vdda vssa input_esd

* integrator
xota vref sum out ibias vdda vssa ota
xcap sum out x vssa cap_bank
xswitch in_switch sum out x vref rst rstb rstg rstgb ing ingb rng rngb vdda vssa switches
xsink sum vref iref iref steer steerb ibias vdda vssa sink

* estimated wire loads
csum_wire sum 0 20f
cout_wire out 0 20f

* comparator to logic
xcomp out vth cmp ibias vdda vssa comparator
xdown cmp cmp_low vddd vssa level_down
xbuf_comp comp_pin cmp_low vddd vssd sg13g2_buf_1

* logic inputs
* The clock pin feeds its bridge without a kit buffer. A buffer there switches on
* every edge and triples the run time, and the clock loads nothing analog here.
xbuf_rst rst_n_in rst_n vddd vssd sg13g2_buf_1
xbuf_start start_in start vddd vssd sg13g2_buf_1
xbuf_zero zero_in zero vddd vssd sg13g2_buf_1
xbuf_dark dark_in dark vddd vssd sg13g2_buf_1
xbuf_range range_b_in range_b vddd vssd sg13g2_buf_1

* switch drivers
* reset and input come inverted from the wrapper, so the level shifters' complement
* outputs carry the true sense.
xbuf_reset reset_n_buf reset_n_dac vddd vssd sg13g2_buf_1
xbuf_input input_n_buf input_n_dac vddd vssd sg13g2_buf_1
xbuf_steer steer_buf steer_dac vddd vssd sg13g2_buf_1
xbuf_rng range_buf range_dac vddd vssd sg13g2_buf_1
xup_reset reset_n_buf rstb rst vddd vdda vssa level_up
xup_resetg reset_n_buf rstgb rstg vddd vgoff vssa level_up
xup_input input_n_buf ingb ing vddd vgoff vssa level_up
xup_steer steer_buf steer steerb vddd vdda vssa level_up
xup_range range_buf rng rngb vddd vdda vssa level_up

* sequencer
.model sequencer_lib d_cosim simulation="$ROOT/build/sequencer/sequencer_cosim.so"
.model to_logic adc_bridge in_low={vground+vdig/2} in_high={vground+vdig/2}
.model to_level dac_bridge out_low={vground} out_high={vground+vdig}
abridge_in [clk rst_n_in start_in zero_in dark_in range_b_in comp_pin]
+ [d_clk d_rst_n d_start d_zero d_dark d_range_b d_comp] to_logic
asequencer [d_clk d_rst_n d_start d_zero d_dark d_range_b d_comp]
+ [d_reset_n d_input_n d_steer d_range d_valid d_over d_under d_zero_bad d_n0_dark d_busy
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_n0_8 d_n0_7 d_n0_6 d_n0_5 d_n0_4 d_n0_3 d_n0_2 d_n0_1 d_n0_0
+  d_n1_8 d_n1_7 d_n1_6 d_n1_5 d_n1_4 d_n1_3 d_n1_2 d_n1_1 d_n1_0] sequencer_lib
abridge_out [d_reset_n d_input_n d_steer d_range d_valid d_over d_under d_zero_bad d_n0_dark d_busy
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_n0_8 d_n0_7 d_n0_6 d_n0_5 d_n0_4 d_n0_3 d_n0_2 d_n0_1 d_n0_0
+  d_n1_8 d_n1_7 d_n1_6 d_n1_5 d_n1_4 d_n1_3 d_n1_2 d_n1_1 d_n1_0]
+ [reset_n_dac input_n_dac steer_dac range_dac valid over under zero_bad n0_dark busy
+  code7 code6 code5 code4 code3 code2 code1 code0
+  n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0
+  n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0] to_level
.ends channel
