jujrad noise of one code, spectra from .noise for measure/noise.py
* Transient runs are noiseless, so the noise of a code is estimated from the spectra of
* the voltages that set its charges. measure/noise.py weights each spectrum with its
* window:
* - the 10 pF input, sampled at reset release (reset loop) and at input-off 256 counts
*   later (integrating loop), the kT/C of the switches included;
* - the current the sink draws out of a held SUM, whose charge over a de-integration
*   is what the pin's movement takes through the cascode, with 20 pF and with 100 pF
*   on the pin. The pin voltage is written too, for C times its movement.
* The comparator's noise is not included.

.param vgoff=2.8
.param tian=0
.param cin=10p
.param cpin=20p
.param cpin_high=100p
* sink's own MIM on the pin
.param cpin_sink=2p
* zero-cycle count, pedestal and latency, for the windows
.param n0=20
.param tclk = {range_b ? 50u : 1u}
.param iref_value = {range_b ? 10p : 200p}
.param f_low = {1/(100*256*tclk)}
.csparam tclk = {tclk}
.csparam iref_value = {iref_value}
.csparam f_low = {f_low}
.csparam cin = {cin}
.csparam cpin = {cpin}
.csparam cpin_high = {cpin_high}
.csparam cpin_sink = {cpin_sink}
.csparam n0 = {n0}

.include $ROOT/benches/integrator.inc

vdda vdda 0 {vdd} ac 1
btemperature temperature 0 v = temper + 273.15

* input samples
xreset oo_reset out_reset vdda loop_copy reset=1 input=1
xintegrate oo_integrate out_integrate vdda loop_copy reset=0 input=1

* two sinks with their pin capacitance, steered to a held SUM whose current is read
vsink_ref sink_ref 0 1.8
xsink_bias sink_ibias sink_ibias vdda vdda sg13_hv_pmos w=2u l=4u
isink_bias sink_ibias 0 1u
vsteer steer 0 {vdd}
vsteerb steerb 0 0

iref iref 0 {iref_value}
rref iref 0 1e15
cref iref 0 {cpin}
vsum sum sink_ref 0
hsum isum 0 vsum 1
xsink sum sink_ref iref iref steer steerb sink_ibias vdda 0 sink

iref_high iref_high 0 {iref_value}
rref_high iref_high 0 1e15
cref_high iref_high 0 {cpin_high}
vsum_high sum_high sink_ref 0
hsum_high isum_high 0 vsum_high 1
xsink_high sum_high sink_ref iref_high iref_high steer steerb sink_ibias vdda 0 sink

.control
set num_threads=1
echo "tclk = $&tclk"
echo "iref_value = $&iref_value"
echo "cin = $&cin"
echo "n0 = $&n0"
echo "cpin = $&cpin"
echo "cpin_high = $&cpin_high"
echo "cpin_sink = $&cpin_sink"

* Each analysis opens plots of its own: the totals, and before them the spectra.
op
let ktc = sqrt(1.380649e-23 * v(temperature) / cin) * 1e6
set ktc_value = $&ktc

noise v(xreset.in, xreset.vref) vdda dec 40 $&f_low 10g
let total = onoise_total * 1e6
set reset_value = $&total
setplot previous
wrdata reset.txt onoise_spectrum

noise v(xintegrate.in, xintegrate.vref) vdda dec 40 $&f_low 10g
let total = onoise_total * 1e6
set integrate_value = $&total
setplot previous
wrdata integrate.txt onoise_spectrum

noise v(iref) vdda dec 40 $&f_low 1g
let total = onoise_total * 1e6
set pin_value = $&total
setplot previous
wrdata pin.txt onoise_spectrum

noise v(iref_high) vdda dec 40 $&f_low 1g
setplot previous
wrdata pin_high.txt onoise_spectrum

noise v(isum) vdda dec 40 $&f_low 1g
setplot previous
wrdata sum.txt onoise_spectrum

noise v(isum_high) vdda dec 40 $&f_low 1g
setplot previous
wrdata sum_high.txt onoise_spectrum

let ktc_uv = $ktc_value
let reset_uv = $reset_value
let integrate_uv = $integrate_value
let pin_uv = $pin_value
let ota_uv = sqrt(max(reset_uv^2 - ktc_uv^2, 0))
echo "ktc_uv = $&ktc_uv"
echo "reset_uv = $&reset_uv"
echo "ota_uv = $&ota_uv"
echo "integrate_uv = $&integrate_uv"
echo "pin_uv = $&pin_uv"
.endc
.end
