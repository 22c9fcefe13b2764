jujrad sink: operating point and output resistance at the sum port

.param iref_value = 200p
.csparam iref_value = {iref_value}

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vref vref 0 1.8
xdiode ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u      ; the OTA's XMP0, the channel's 1 uA bias diode
ibias ibias 0 1u

* one sink steered to SUM, one to the dump, each on its own bench reference
* SUM is held at vref by a source whose current is read.
iref_on iref_on 0 {iref_value}
rref_on iref_on 0 1e15
vsum_on sum_on vref 0
xsink_on sum_on vref iref_on iref_on vdda 0 ibias vdda vssa sink

iref_off iref_off 0 {iref_value}
rref_off iref_off 0 1e15
vsum_off sum_off vref 0
xsink_off sum_off vref iref_off iref_off 0 vdda ibias vdda vssa sink

.control
set num_threads=1
op
let i_sink_pa = -i(vsum_on) * 1e12
let i_lost_fa = (iref_value + i(vsum_on)) * 1e15
let i_sum_dump_fa = i(vsum_off) * 1e15
echo "i_sink_pa = $&i_sink_pa"
echo "i_lost_fa = $&i_lost_fa"
echo "i_sum_dump_fa = $&i_sum_dump_fa"

* output resistance from the small-signal conductance at the sum port
tf i(vsum_on) vsum_on
let g_out = abs(transfer_function)
if g_out = 0
  echo "ERROR: no output conductance at the sum port"
  quit 1
end
let rout_ohm = 1 / g_out
echo "rout_ohm = $&rout_ohm"
.endc
.end
