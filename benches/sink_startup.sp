jujrad sink start-up: pin and cascode gate released from a rail, then 256 counts steered
* Six sinks start with the pin at -0.5 V, 0 or VDDA and the cascode gate at 0 or VDDA,
* and a seventh from its operating point. After the channel's settle wait all seven are
* steered into held SUMs for 256 counts, and each started sink's charge less the settled
* one's is read in LSB of the range, so the edges and the sink's own error drop out.
* Each sink has a bench of its own (bias diode, vref source, reference, held SUM), so one
* start does not move another through a shared node; the steering signal is shared, so
* every sink sees the same edges. One run holds all six starts, where six runs of two
* sinks each took twice the time.

.param range_b = 0
.param cpin = 1p
.param tclk = {range_b ? 50u : 1u}
.param iref_value = {range_b ? 10p : 200p}
.param t_wait = {range_b ? 640*tclk : 1536*tclk}
.param t_end = {t_wait + 256*tclk}
.csparam tclk = {tclk}
.csparam iref_value = {iref_value}
.csparam t_wait = {t_wait}
.csparam t_end = {t_end}

* one sink on its own bench: bias diode, vref through 100 ohm, the bench reference with
* its 1e15 ohm and the pin capacitance, and SUM held at vref by a source whose current is read
.subckt startup_bench steer steerb vdda
vvref vref_src 0 1.8
rvref vref_src vref 100
xdiode ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u
ibias ibias 0 1u
iref iref 0 {iref_value}
rref iref 0 1e15
cref iref 0 {cpin}
vsum sum vref 0
xsink sum vref iref iref steer steerb ibias vdda 0 sink
.ends startup_bench

vdda vdda 0 {vdd}

* steering through a kit buffer and level shifter, high for 256 counts after the wait
vddd vddd 0 {vdig}
vst st_src 0 pwl(0 0 {t_wait} 0 {t_wait+1n} {vdig} {t_end} {vdig} {t_end+1n} 0)
rst st_src st_logic 100
xbuf st_buf st_logic vddd 0 sg13g2_buf_1
xup st_buf steer steerb vddd vdda 0 level_up

* the starts, named for the pin and the gate: low (-0.5 V), ground (0) or VDDA
xpin_low_gate_0 steer steerb vdda startup_bench
xpin_low_gate_vdda steer steerb vdda startup_bench
xpin_0_gate_0 steer steerb vdda startup_bench
xpin_0_gate_vdda steer steerb vdda startup_bench
xpin_vdda_gate_0 steer steerb vdda startup_bench
xpin_vdda_gate_vdda steer steerb vdda startup_bench
xsettled steer steerb vdda startup_bench

.ic v(xpin_low_gate_0.iref)=-0.5 v(xpin_low_gate_0.xsink.vcas)=0
.ic v(xpin_low_gate_vdda.iref)=-0.5 v(xpin_low_gate_vdda.xsink.vcas)={vdd}
.ic v(xpin_0_gate_0.iref)=0 v(xpin_0_gate_0.xsink.vcas)=0
.ic v(xpin_0_gate_vdda.iref)=0 v(xpin_0_gate_vdda.xsink.vcas)={vdd}
.ic v(xpin_vdda_gate_0.iref)={vdd} v(xpin_vdda_gate_0.xsink.vcas)=0
.ic v(xpin_vdda_gate_vdda.iref)={vdd} v(xpin_vdda_gate_vdda.xsink.vcas)={vdd}

.control
set num_threads=1
set starts = ( pin_low_gate_0 pin_low_gate_vdda pin_0_gate_0 pin_0_gate_vdda pin_vdda_gate_0 pin_vdda_gate_vdda )
save i(v.xsettled.vsum)
foreach start $starts
  save i(v.x{$start}.vsum)
end
let t_max = tclk / 10
tran 100n $&t_end 0 $&t_max
let t_from = t_wait - tclk / 2
let t_to = t_end + tclk / 2
meas tran q_settled integ i(v.xsettled.vsum) from=$&t_from to=$&t_to
foreach start $starts
  meas tran q_$start integ i(v.x{$start}.vsum) from=$&t_from to=$&t_to
  let err_lsb = (q_settled - q_$start) / (iref_value * tclk)
  echo "err_$start = $&err_lsb"
  echo "err_lsb = $&err_lsb"
end
.endc
.end
