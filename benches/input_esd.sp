jujrad input_esd: current into IN near zero bias, and the DC path check

* IN is held through a source whose current is read, at vref and 15 mV either side
* of it (the float of IN while the input is off). in_switch is left open, so the
* block is alone.
vdda vdda 0 {vdd}
vref vref 0 1.8
vin_mid in_mid vref 0
vin_high in_high vref 15m
vin_low in_low vref -15m
xesd_mid in_mid switch_mid vref vdda 0 input_esd
xesd_high in_high switch_high vref vdda 0 input_esd
xesd_low in_low switch_low vref vdda 0 input_esd

* path check: every supply at 0 V, vref through the bench's 100 ohm source, 10 mA
* forced into IN and out of it
rref_up ref_up 0 100
iforce_up 0 in_up 10m
xesd_up in_up switch_up ref_up 0 0 input_esd
rref_down ref_down 0 100
iforce_down in_down 0 10m
xesd_down in_down switch_down ref_down 0 0 input_esd

.control
set num_threads=1
op
let i_mid_fa = -i(vin_mid) * 1e15
let i_high_fa = -i(vin_high) * 1e15
let i_low_fa = -i(vin_low) * 1e15
* compose reads a negative value after another as a subtraction, so magnitudes go in
let i_mid_abs = abs(i_mid_fa)
let i_high_abs = abs(i_high_fa)
let i_low_abs = abs(i_low_fa)
compose i_all values $&i_mid_abs $&i_high_abs $&i_low_abs
let i_in_fa = vecmax(i_all)
let v_path_up = v(in_up)
let v_path_down = v(in_down)
let v_guard_up = v(ref_up)
echo "i_in_fa = $&i_in_fa"
echo "i_mid_fa = $&i_mid_fa"
echo "i_high_fa = $&i_high_fa"
echo "i_low_fa = $&i_low_fa"
echo "v_path_up = $&v_path_up"
echo "v_path_down = $&v_path_down"
echo "v_guard_up = $&v_guard_up"
.endc
.end
