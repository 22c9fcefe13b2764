jujrad sink: charge steered into a held SUM over 256 counts

.param range_b = 0
.param tclk = {range_b ? 50u : 1u}
.param iref_value = {range_b ? 10p : 200p}
.csparam tclk = {tclk}
.csparam iref_value = {iref_value}

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vvref vref_src 0 1.8
rvref vref_src vref 100
xdiode ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u      ; the OTA's XMP0, the channel's 1 uA bias diode
ibias ibias 0 1u

* bench reference: 200 pA or 10 pA sink with 1e15 ohm and 1 pF
iref iref 0 {iref_value}
rref iref 0 1e15
cref iref 0 1p

* held virtual ground on SUM
vsum sum vref 0

* steering as in the channel: 1 ns logic edges through 100 ohm, kit buffer, level shifter
* steer rises after 10 counts and falls 256 counts later
vddd vddd 0 {vdig}
vst st_src 0 pwl(0 0 {10*tclk} 0 {10*tclk+1n} {vdig} {266*tclk} {vdig} {266*tclk+1n} 0)
rst st_src st_logic 100
xbuf st_buf st_logic vddd 0 sg13g2_buf_1
xup st_buf steer steerb vddd vdda vssa level_up

xsink sum vref iref iref steer steerb ibias vdda vssa sink

.control
set num_threads=1
let t_stop = 290 * tclk
let t_max = tclk / 10
tran 2n $&t_stop 0 $&t_max
let t_from = 5 * tclk
let t_to = 285 * tclk
meas tran qsum integ i(vsum) from=$&t_from to=$&t_to
let error_pct = (-qsum / (iref_value * 256 * tclk) - 1) * 100
echo "error_pct = $&error_pct"

* charge into SUM at the rising steer edge, beside the reference it starts to pull
let t_before = 9.5 * tclk
let t_after = 10.5 * tclk
meas tran q_on integ i(vsum) from=$&t_before to=$&t_after
let q_steer_fc = (q_on + iref_value * 0.5 * tclk) * 1e15
echo "q_steer_fc = $&q_steer_fc"
.endc
.end
