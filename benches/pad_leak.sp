jujrad pad leakage: current out of IN for the cell in input_esd's slot

* IN at vref through a source whose current is read; in_switch open, as in input_esd.sp
vdda vdda 0 {vdd}
vref vref 0 1.8
vin in vref 0
xesd in in_switch vref vdda 0 input_esd

.control
set num_threads=1
op
let i_in_pa = -i(vin) * 1e12
echo "i_in_pa = $&i_in_pa"
.endc
.end
