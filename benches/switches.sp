jujrad switches: input-off charge into a held SUM

.param t_edge = 8u
.param t_stop = 15.5u
.csparam t_edge = {t_edge}
.csparam t_stop = {t_stop}

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vgoff_src vgoff_s 0 2.8
rgoff vgoff_s vgoff 100
vref_src vref_s 0 1.8
rref_src vref_s vref 100
ibias ibias 0 1u

* integrator in range A, reset released at 1 us
* vfb carries the current of the 50 fF capacitor's OUT plate, so its integral is the
* charge that SUM has handed to the feedback capacitor.
xota vref sum out ibias vdda 0 ota
xcap sum out_fb x 0 cap_bank
vfb out_fb out 0
xsw in_switch sum out x vref rst rstb rstg rstgb ing ingb rng rngb vdda 0 switches
xesd in in_switch vref vdda 0 input_esd

* wire loads and comparator input
csum_wire sum 0 20f
cout_wire out 0 20f
ccomp out 0 20f

* sensor, no current, behind the input protection as in the channel
rsensor in vref 1.15e13
csensor in vref 10p

* reset drive as in the channel: the level shifters take the inverted reset, so rstb
* and rstgb follow it and rst and rstg are the complements
vreset_n reset_n_s 0 pwl(0 0 1u 0 1.001u {vdig})
rreset_n reset_n_s reset_n 100
xbuf_reset reset_n_buf reset_n vddd 0 sg13g2_buf_1
xup_reset reset_n_buf rstb rst vddd vdda 0 level_up
xup_resetg reset_n_buf rstgb rstg vddd vgoff 0 level_up

* range A
rrng rng 0 1k
rrngb vdda rngb 1k

* input drive as in the channel: the level shifter takes the inverted input, so
* ingb follows it and ing is the complement
vinput_n input_n_s 0 pulse(0 {vdig} {t_edge} 1n 1n {t_stop} {2*t_stop})
rinput_n input_n_s input_n 100
xbuf_input input_n_buf input_n vddd 0 sg13g2_buf_1
xup_input input_n_buf ingb ing vddd vgoff 0 level_up

.control
set num_threads=1

save i(vfb) v(sum) v(out) v(vref)
tran 0.1n $&t_stop 0 20n

* reset release at 1 us, less the drift over an equal window after it
let q_release = -1
let q_settled = -1
let out_reset = -1
let vref_reset = -1
meas tran q_release integ i(vfb) from=0.5u to=3.5u
meas tran q_settled integ i(vfb) from=3.5u to=6.5u
meas tran out_reset find v(out) at=0.9u
meas tran vref_reset find v(vref) at=0.9u
if out_reset < 0 or vref_reset < 0
  echo "ERROR: reset level not measured"
  quit 1
end
let q_kick_fc = (q_release - q_settled) * 1e15
let vos_ota_mv = (out_reset - vref_reset) * 1e3
echo "q_kick_fc = $&q_kick_fc"
echo "vos_ota_mv = $&vos_ota_mv"

* input-off edge, less the drift over an equal window after it
let t_a = t_edge - 1u
let t_b = t_edge + 3u
let t_c = t_edge + 7u
meas tran q_edge integ i(vfb) from=$&t_a to=$&t_b
meas tran q_drift integ i(vfb) from=$&t_b to=$&t_c
let q_input_off_fc = (q_edge - q_drift) * 1e15
let q_drift_fc = q_drift * 1e15
echo "q_input_off_fc = $&q_input_off_fc"
echo "q_drift_fc = $&q_drift_fc"
.endc
.end
