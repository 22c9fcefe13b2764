jujrad sink start-up: pin and cascode gate released from a rail, then 256 counts steered
* The operating point holds the pin at pin_start and the cascode gate at gate_start
* (each capped at vdd, so 3.6 stands for VDDA). After the channel's settle wait the
* sink is steered into a held SUM for 256 counts. A second sink that starts at its
* operating point is steered with it, and the difference of the charges is read in
* LSB of the range, so the edges and the sink's own error drop out.

.param pin_start = 0
.param gate_start = 0
.param range_b = 0
.param cpin = 1p
.param tclk = {range_b ? 50u : 1u}
.param iref_value = {range_b ? 10p : 200p}
.param t_wait = {range_b ? 640*tclk : 1536*tclk}
.param t_end = {t_wait + 256*tclk}
.csparam tclk = {tclk}
.csparam iref_value = {iref_value}
.csparam t_wait = {t_wait}
.csparam t_end = {t_end}

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vvref vref_src 0 1.8
rvref vref_src vref 100
xdiode ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u
ibias ibias 0 1u

* bench references
iref iref 0 {iref_value}
rref iref 0 1e15
cref iref 0 {cpin}
iref_settled iref_settled 0 {iref_value}
rref_settled iref_settled 0 1e15
cref_settled iref_settled 0 {cpin}

* held virtual grounds on SUM
vsum sum vref 0
vsum_settled sum_settled vref 0

* steering through a kit buffer and level shifter, high for 256 counts after the wait
vddd vddd 0 {vdig}
vst st_src 0 pwl(0 0 {t_wait} 0 {t_wait+1n} {vdig} {t_end} {vdig} {t_end+1n} 0)
rst st_src st_logic 100
xbuf st_buf st_logic vddd 0 sg13g2_buf_1
xup st_buf steer steerb vddd vdda vssa level_up

xsink sum vref iref iref steer steerb ibias vdda vssa sink
xsink_settled sum_settled vref iref_settled iref_settled steer steerb ibias vdda vssa sink

.ic v(iref)={min(pin_start, vdd)} v(xsink.vcas)={min(gate_start, vdd)}

.control
set num_threads=1
save i(vsum) i(vsum_settled) v(iref)
let t_max = tclk / 10
tran 100n $&t_end 0 $&t_max
let t_from = t_wait - tclk / 2
let t_to = t_end + tclk / 2
meas tran q_steered integ i(vsum) from=$&t_from to=$&t_to
meas tran q_settled integ i(vsum_settled) from=$&t_from to=$&t_to
let err_lsb = (q_settled - q_steered) / (iref_value * tclk)
echo "err_lsb = $&err_lsb"
.endc
.end
