jujrad sink: charge steered into a held SUM over 256 counts

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vvref vref_src 0 1.8
rvref vref_src vref 100
xdiode ibias ibias vdda vdda sg13_hv_pmos w=2u l=2u
ibias ibias 0 1u

* bench reference: 200 pA sink with 1e15 ohm and 1 pF
iref iref 0 200p
rref iref 0 1e15
cref iref 0 1p

* held virtual ground on SUM
vsum sum vref 0

* steering as in the channel: 1 ns logic edges through 100 ohm, kit buffer, level shifter
* steer rises at 10 us and falls 256 counts of 1 us later
vddd vddd 0 {vdig}
vst st_src 0 pwl(0 0 10u 0 10.001u {vdig} 266u {vdig} 266.001u 0)
rst st_src st_logic 100
xbuf st_buf st_logic vddd 0 sg13g2_buf_1
xup st_buf steer steerb vddd vdda vssa level_up

xsink sum vref iref iref steer steerb ibias vdda vssa sink

.control
set num_threads=1
tran 2n 290u 0 100n
meas tran qsum integ i(vsum) from=5u to=285u
let error_pct = (-qsum / (200p * 256u) - 1) * 100
echo "error_pct = $&error_pct"
.endc
.end
