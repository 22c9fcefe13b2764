jujrad noise of one conversion, an estimate from .noise
* Transient runs are noiseless, so the noise of a conversion is estimated from the
* noise of the voltages that set its charges:
* - the 10 pF input, sampled at reset release (reset loop) and at input-off
*   (integrating loop), which includes the kT/C of the switches;
* - the iref pin, whose movement within the sink loop's bandwidth is charge drawn
*   through SUM, once in each de-integration (20 pF on the pin besides the 2 pF of
*   the sink itself).
* Noise below one over the time between two samples cancels and is left out. The
* comparator's noise is not included. A dark zero samples the input as a conversion
* does, so its N0 freezes the same input term into every code that shares it.

.param vgoff=2.8
.param tian=0
.param cin=10p
.param cpin=20p
.param tclk = {range_b ? 50u : 1u}
.param iref_value = {range_b ? 10p : 200p}
.param f_window = {1/(6.2832*256*tclk)}
.csparam tclk = {tclk}
.csparam iref_value = {iref_value}
.csparam f_window = {f_window}
.csparam cin = {cin}
.csparam cpin = {cpin}

.include $ROOT/benches/integrator.inc

vdda vdda 0 dc {vdd} ac 1
btemperature temperature 0 v = temper + 273.15

* input samples
xreset oo_reset out_reset vdda loop_copy reset=1 input=1
xintegrate oo_integrate out_integrate vdda loop_copy reset=0 input=1

* sink with the pin capacitance, steered to a held SUM
vsink_ref sink_ref 0 1.8
xsink_bias sink_ibias sink_ibias vdda vdda sg13_hv_pmos w=2u l=4u
isink_bias sink_ibias 0 1u
iref iref 0 {iref_value}
rref iref 0 1e15
cref iref 0 {cpin}
vsteer steer 0 {vdd}
vsteerb steerb 0 0
xsink sink_ref sink_ref iref iref steer steerb sink_ibias vdda 0 sink

.control
set num_threads=1
* Each analysis opens plots of its own, so every total is kept as a variable.
op
let ktc = sqrt(1.380649e-23 * v(temperature) / cin) * 1e6
set ktc_value = $&ktc

noise v(xreset.in, xreset.vref) vdda dec 20 $&f_window 10g
let total = onoise_total * 1e6
set reset_value = $&total
noise v(xintegrate.in, xintegrate.vref) vdda dec 20 $&f_window 10g
let total = onoise_total * 1e6
set integrate_value = $&total
noise v(iref) vdda dec 20 $&f_window 10g
let total = onoise_total * 1e6
set pin_value = $&total

let ktc_uv = $ktc_value
let reset_uv = $reset_value
let integrate_uv = $integrate_value
let pin_uv = $pin_value
let ota_uv = sqrt(max(reset_uv^2 - ktc_uv^2, 0))
let q_input_fc = cin * sqrt(reset_uv^2 + integrate_uv^2) * 1e9
let q_sink_fc = 2 * (cpin + 2p) * pin_uv * 1e9
let lsb_fc = iref_value * tclk * 1e15
let conversion_lsb = sqrt(q_input_fc^2 + q_sink_fc^2) / lsb_fc
let dark_n0_lsb = q_input_fc / lsb_fc
echo "ktc_uv = $&ktc_uv"
echo "reset_uv = $&reset_uv"
echo "ota_uv = $&ota_uv"
echo "integrate_uv = $&integrate_uv"
echo "pin_uv = $&pin_uv"
echo "q_input_fc = $&q_input_fc"
echo "q_sink_fc = $&q_sink_fc"
echo "conversion_lsb = $&conversion_lsb"
echo "dark_n0_lsb = $&dark_n0_lsb"
.endc
.end
