jujrad zero cycle in range B: N0 less the pedestal, as an input current
* The pedestal is taken from the slope of OUT during the zero de-integration in this
* run, so the capacitor corner does not enter the figure.
.param tclk = 50u
.param iref_value = 10p
.param range_value = 1
.csparam iref_value = {iref_value}

isensor vref in 0
vstart start_s vssa pwl(0 0
+ {660*tclk} 0 {660*tclk+1n} {vdig} {662*tclk} {vdig} {662*tclk+1n} 0)

.include $ROOT/benches/harness.inc

.control
set num_threads=1
save v(n0) v(vddd) v(vssa) v(vth) v(vref) v(xchannel.out) v(xchannel.steer_dac)
* tran arguments as text, as in conversion.inc
tran 1u 50m 0 2.5u

* de-integration window: steer high
let steern = (v(xchannel.steer_dac) - v(vssa)) / (v(vddd) - v(vssa))
meas tran t_steer_on when steern=0.5 rise=1
meas tran t_steer_off when steern=0.5 fall=1

* pedestal in counts from the slope of OUT
let t_slope_a = t_steer_on + 3 * tclk
let t_slope_b = t_steer_on + 9 * tclk
meas tran out_a find v(xchannel.out) at=$&t_slope_a
meas tran out_b find v(xchannel.out) at=$&t_slope_b
meas tran vth_read find v(vth) at=$&t_slope_a
meas tran vref_read find v(vref) at=$&t_slope_a
let step_per_count = (out_b - out_a) / 6
let pedestal = (vth_read - vref_read) / step_per_count

* N = ceil(t/T) + 2 counts of synchroniser latency, so t/T is N - 2.5 on average
let t_read = t_steer_off + tclk / 2
meas tran n0_read find v(n0) at=$&t_read
let n0_count = floor(n0_read + 0.5)
let leak_pa = (n0_count - 2.5 - pedestal) * iref_value / 256 * 1e12
echo "n0 = $&n0_count"
echo "pedestal = $&pedestal"
echo "leak_pa = $&leak_pa"
.endc
.end
