jujrad cap_bank: feedback capacitance in either range

* SUM is held by a source whose current is read; OUT carries the AC drive.
* Range A leaves x at AC ground (the range switch ties it to vref), range B ties x to OUT.
vsum_a sum_a 0 1.8
vout_a out_a 0 dc 1.2 ac 1
vx_a x_a 0 1.8
xbank_a sum_a out_a x_a 0 cap_bank

vsum_b sum_b 0 1.8
vout_b out_b 0 dc 1.2 ac 1
xbank_b sum_b out_b out_b 0 cap_bank

.control
set num_threads=1
ac lin 1 1meg 1meg
let cf_a_ff = mean(abs(imag(i(vsum_a)))) / (2 * pi * 1e6) * 1e15
let cf_b_ff = mean(abs(imag(i(vsum_b)))) / (2 * pi * 1e6) * 1e15
echo "cf_a_ff = $&cf_a_ff"
echo "cf_b_ff = $&cf_b_ff"
.endc
.end
