jujrad switches: off-state current into SUM, switches alone

* Every case is one switches copy with SUM held at vref through a source whose current
* is read. Range B, OUT at the bottom of its swing. A PMOS whose gate sits at vref has
* every terminal at vref and drops out of the sum, so each case isolates one device.
* The reset NMOS keeps its junction current in every case, so the neutral case is
* taken off the input and dummy cases.
vdda vdda 0 {vdd}
vref vref 0 1.8
vgoff vgoff 0 2.8
vout_low out_low 0 0.8
vin_high in_high vref 15m

.subckt leak_case sum in rstgb ing ingb vref out_low vdda
xsw in sum out_low out_low vref 0 vdda 0 rstgb ing ingb vdda 0 vdda 0 switches
.ends leak_case

vsum_reset sum_reset vref 0
xleak_reset sum_reset vref vgoff vref vref vref out_low vdda leak_case
vsum_input sum_input vref 0
xleak_input sum_input in_high vref vref vgoff vref out_low vdda leak_case
vsum_dummy sum_dummy vref 0
xleak_dummy sum_dummy vref vref vgoff vref vref out_low vdda leak_case
vsum_none sum_none vref 0
xleak_none sum_none vref vref vref vref vref out_low vdda leak_case

* the zero cycle's integrate phase: reset and input off, dummy on, signed into SUM
vsum_zero sum_zero vref 0
xleak_zero sum_zero in_high vgoff 0 vgoff vref out_low vdda leak_case

* Every device off at once never happens in one phase, so the total is an upper bound.
vsum_all sum_all vref 0
xleak_all sum_all in_high vgoff vgoff vgoff vref out_low vdda leak_case

.control
set num_threads=1
op
let i_reset_fa = abs(i(vsum_reset)) * 1e15
let i_input_fa = abs(i(vsum_input) - i(vsum_none)) * 1e15
let i_dummy_fa = abs(i(vsum_dummy) - i(vsum_none)) * 1e15
let i_sum_total_fa = abs(i(vsum_all)) * 1e15
compose i_devices values $&i_reset_fa $&i_input_fa $&i_dummy_fa
let i_sum_off_fa = vecmax(i_devices)
let i_sum_zero_fa = i(vsum_zero) * 1e15
echo "i_sum_off_fa = $&i_sum_off_fa"
echo "i_sum_zero_fa = $&i_sum_zero_fa"
echo "i_reset_fa = $&i_reset_fa"
echo "i_input_fa = $&i_input_fa"
echo "i_dummy_fa = $&i_dummy_fa"
echo "i_sum_total_fa = $&i_sum_total_fa"
.endc
.end
