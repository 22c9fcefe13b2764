comparator delay, offset and supply
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/level_down.spice
.include sg13g2_stdcell.spice

* Every source is a current into a resistor. A voltage source whose branch carries
* only leakage cannot meet the tight abstol and stalls the transient.

* supplies and bias
idda 0 vdda {vdd/100}
rdda vdda 0 100
cdda vdda 0 100p
iddd 0 vddd {vdig/1k}
rddd vddd 0 1k
cddd vddd 0 10p
xdiode ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u
ibias ibias 0 1u
ith 0 vth 18.6u
rth vth 0 100k
cth vth 0 1p

* fast ramp at 4 mV/us, then 4 mV per 50 us up through the threshold and back,
* both on one instance so that both see the same offset. The unloaded copy gives
* the input current as the difference over 10 kohm.
iin 0 inp pwl(0 176u 10u 176u 45u 190u 60u 190u 62u 183.5u 687u 188.5u 697u 188.5u
+ 1322u 183.5u)
rin inp 0 10k
icopy 0 copy pwl(0 176u 10u 176u 45u 190u 60u 190u 62u 183.5u 687u 188.5u 697u 188.5u
+ 1322u 183.5u)
rcopy copy 0 10k

* comparator with its supply sense, level_down and buffer
rsense vdda vdda_cmp 100
xcmp inp vth out ibias vdda_cmp 0 comparator
xdown out comp vddd 0 level_down
xbuf logic comp vddd 0 sg13g2_buf_1
cload logic 0 5f

.control
set num_threads=1
save v(vdda) v(vddd) v(vdda_cmp) v(inp) v(copy) v(vth) v(out) v(logic)
tran 2n 1330u 0 10n

let half = v(vdda)[0] / 2
let half_logic = v(vddd)[0] / 2
let over = v(inp) - v(vth)
let supply = (v(vdda) - v(vdda_cmp)) / 100
let input = (v(copy) - v(inp)) / 10k

* sense: low with inp 100 mV under the threshold, high with inp 40 mV over
let out_low = -1e30
let out_high = -1e30
meas tran out_low find v(out) at=9u
meas tran out_high find v(out) at=50u
if out_low > 0.1 * v(vdda)[0] or out_high < 0.9 * v(vdda)[0]
  echo "ERROR: comparator output has the wrong sense or level"
  quit 1
end

* static trip point from the slow ramp, up and down
let trip_up = -1e30
let trip_down = -1e30
meas tran trip_up find over when v(out)=half rise=2
meas tran trip_down find over when v(out)=half fall=2
if trip_up < -1e29 or trip_down < -1e29
  echo "ERROR: no edge on the slow ramp"
  quit 1
end
let trip = (trip_up + trip_down) / 2

* fast ramp, timed from the trip point
let from_trip = over - trip
let cross = -1e30
let rise = -1e30
let logic_rise = -1e30
let edge_10 = -1e30
let edge_90 = -1e30
let idle_low = -1e30
let idle_high = -1e30
let charge = -1e30
meas tran cross when from_trip=0 rise=1
meas tran rise when v(out)=half rise=1
meas tran logic_rise when v(logic)=half_logic rise=1
meas tran edge_10 when v(out)=0.2*half rise=1
meas tran edge_90 when v(out)=1.8*half rise=1
meas tran idle_low avg supply from=5u to=9.5u
meas tran idle_high avg supply from=689u to=696u
meas tran charge integ input from=9u to=50u
if cross < -1e29 or rise < -1e29 or logic_rise < -1e29 or edge_10 < -1e29 or edge_90 < -1e29
  echo "ERROR: no edge on the fast ramp"
  quit 1
end
if idle_low < -1e29 or idle_high < -1e29 or charge < -1e29
  echo "ERROR: supply or input charge not measured"
  quit 1
end

* count edges on the slow ramp to catch chatter
let count = length(time)
let slow = time[1,count-1] gt 65u
let high = v(out) gt half
let steps = (high[1,count-1] - high[0,count-2]) * slow
let edges = mean(steps gt 0) * (count - 1)
let falls = mean(steps lt 0) * (count - 1)
let high_logic = v(logic) gt half_logic
let steps_logic = (high_logic[1,count-1] - high_logic[0,count-2]) * slow
let edges_logic = mean(steps_logic gt 0) * (count - 1)

let delay_a_ns = (rise - cross) * 1e9
let delay_b_us = (trip_up - trip_down) / 2 / 80 * 1e6
let offset_mv = trip * 1e3
let rise_ns = (edge_90 - edge_10) * 1e9
let logic_ns = (logic_rise - rise) * 1e9
let supply_ua = max(idle_low, idle_high) * 1e6
let cin_ff = charge / 0.14 * 1e15
echo "delay_a_ns = $&delay_a_ns"
echo "delay_b_us = $&delay_b_us"
echo "offset_mv = $&offset_mv"
echo "edges = $&edges"
echo "falls = $&falls"
echo "edges_logic = $&edges_logic"
echo "rise_ns = $&rise_ns"
echo "logic_ns = $&logic_ns"
echo "supply_ua = $&supply_ua"
echo "cin_ff = $&cin_ff"
.endc
.end
