level shifter delay, skew and leakage
.include $ROOT/cells/level_up.spice
.include $ROOT/cells/level_down.spice
.include sg13g2_stdcell.spice

* Every source is a current into a resistor. A voltage source whose branch carries
* only leakage cannot meet the tight abstol and stalls the transient.

* supplies, 1 kohm with 10 pF
* nom_a and nom_d are unloaded copies, so a supply's leakage is its drop over 1 kohm.
iddd 0 vddd {vdig/1k}
rddd vddd 0 1k
cddd vddd 0 10p
ihia 0 vhi_a {vdd/1k}
rhia vhi_a 0 1k
chia vhi_a 0 10p
ihig 0 vhi_g 2.8m
rhig vhi_g 0 1k
chig vhi_g 0 10p
ihiw 0 vhi_w 3.6m
rhiw vhi_w 0 1k
chiw vhi_w 0 10p
idddw 0 vddd_w 1.08m
rdddw vddd_w 0 1k
cdddw vddd_w 0 10p
idown 0 vddd_down {vdig/1k}
rdown vddd_down 0 1k
cdown vddd_down 0 10p
inoma 0 nom_a {vdd/1k}
rnoma nom_a 0 1k
inomd 0 nom_d {vdig/1k}
rnomd nom_d 0 1k

* logic drive through kit buffers
ilogic 0 logic pwl(0 0 2u 0 2.001u {vdig/1k} 4u {vdig/1k} 4.001u 0)
rlogic logic 0 1k
ilogicw 0 logic_w pwl(0 0 2u 0 2.001u 1.08m 4u 1.08m 4.001u 0)
rlogicw logic_w 0 1k
xbufa in_a logic vddd 0 sg13g2_buf_1
xbufg in_g logic vddd 0 sg13g2_buf_1
xbufw in_w logic_w vddd_w 0 sg13g2_buf_1

* level_up at vdda, at vgoff, and at 3.6 V from 1.08 V logic
xupa in_a out_a outb_a vddd vhi_a 0 level_up
xupg in_g out_g outb_g vddd vhi_g 0 level_up
xupw in_w out_w outb_w vddd_w vhi_w 0 level_up

* wiring and one switch gate on each output
isw 0 sw 1.8m
rsw sw 0 1k
cla out_a 0 10f
xsna sw out_a sw 0 sg13_hv_nmos w=0.3u l=0.45u
clab outb_a 0 10f
xspa sw outb_a sw vhi_a sg13_hv_pmos w=0.3u l=0.4u
clg out_g 0 10f
xsng sw out_g sw 0 sg13_hv_nmos w=0.3u l=0.45u
clgb outb_g 0 10f
xspg sw outb_g sw vhi_g sg13_hv_pmos w=0.3u l=0.4u
clw out_w 0 10f
xsnw sw out_w sw 0 sg13_hv_nmos w=0.3u l=0.45u
clwb outb_w 0 10f
xspw sw outb_w sw vhi_w sg13_hv_pmos w=0.3u l=0.4u

* level_down from a vdda edge into a kit buffer
icomp 0 comp pwl(0 0 2u 0 2.0001u {vdd/1k} 4u {vdd/1k} 4.0001u 0)
rcomp comp 0 1k
xdown comp down vddd_down 0 level_down
xbufd logic_down down vddd 0 sg13g2_buf_1
cld logic_down 0 5f

.control
set num_threads=1
save v(nom_a) v(nom_d) v(vddd) v(vhi_a) v(vhi_g) v(vhi_w) v(vddd_w) v(vddd_down)
+ v(in_a) v(out_a) v(outb_a) v(in_g) v(out_g) v(outb_g) v(in_w) v(out_w) v(outb_w) v(comp) v(down)
tran 0.1n 6u 0 1n

let high_a = v(nom_a)[0]
let high_g = 2.8
let high_w = 3.6
let logic_a = v(nom_d)[0]
let logic_g = v(nom_d)[0]
let logic_w = 1.08
let leak_a = (v(nom_a) - v(vhi_a)) / 1k
let leak_g = (2.8 - v(vhi_g)) / 1k
let leak_w = (3.6 - v(vhi_w)) / 1k
let skew_ns = 0
let static_na = 0

foreach x a g w
  let high = high_{$x}
  let logic = logic_{$x}
  let in_rise = -1e30
  let in_fall = -1e30
  let out_rise = -1e30
  let out_fall = -1e30
  let outb_rise = -1e30
  let outb_fall = -1e30
  let cross_rise = -1e30
  let cross_fall = -1e30
  let leak_low = -1e30
  let leak_high = -1e30
  let pair = v(out_{$x}) - v(outb_{$x})
  meas tran in_rise when v(in_{$x})=logic/2 rise=1
  meas tran in_fall when v(in_{$x})=logic/2 fall=1
  meas tran out_rise when v(out_{$x})=high/2 rise=1
  meas tran out_fall when v(out_{$x})=high/2 fall=1
  meas tran outb_rise when v(outb_{$x})=high/2 rise=1
  meas tran outb_fall when v(outb_{$x})=high/2 fall=1
  meas tran cross_rise find v(out_{$x}) when pair=0 rise=1
  meas tran cross_fall find v(out_{$x}) when pair=0 fall=1
  meas tran leak_low avg leak_{$x} from=1u to=1.95u
  meas tran leak_high avg leak_{$x} from=3u to=3.95u
  if in_rise < -1e29 or in_fall < -1e29 or out_rise < -1e29 or out_fall < -1e29
    echo "ERROR: level_up $x did not switch"
    quit 1
  end
  if outb_rise < -1e29 or outb_fall < -1e29 or cross_rise < -1e29 or cross_fall < -1e29
    echo "ERROR: level_up $x complement did not switch"
    quit 1
  end
  if leak_low < -1e29 or leak_high < -1e29
    echo "ERROR: level_up $x leakage not measured"
    quit 1
  end
  let level_low = -1e30
  let level_high = -1e30
  let levelb_low = -1e30
  let levelb_high = -1e30
  meas tran level_low find v(out_{$x}) at=1.9u
  meas tran level_high find v(out_{$x}) at=3.9u
  meas tran levelb_low find v(outb_{$x}) at=3.9u
  meas tran levelb_high find v(outb_{$x}) at=1.9u
  if level_low > 0.05 * high or level_high < 0.95 * high or levelb_low > 0.05 * high or levelb_high < 0.95 * high
    echo "ERROR: level_up $x output has the wrong sense or level"
    quit 1
  end
  let rise_{$x} = (out_rise - in_rise) * 1e9
  let fall_{$x} = (out_fall - in_fall) * 1e9
  let skew_rise_{$x} = (outb_fall - out_rise) * 1e9
  let skew_fall_{$x} = (outb_rise - out_fall) * 1e9
  let cross_rise_{$x} = 100 * cross_rise / high
  let cross_fall_{$x} = 100 * cross_fall / high
  let skew_ns = max(skew_ns, abs(skew_rise_{$x}))
  let skew_ns = max(skew_ns, abs(skew_fall_{$x}))
  let static_na = max(static_na, abs(leak_low) * 1e9)
  let static_na = max(static_na, abs(leak_high) * 1e9)
end

* level_down
let comp_rise = -1e30
let comp_fall = -1e30
let down_rise = -1e30
let down_fall = -1e30
let down_low = -1e30
let down_high = -1e30
let leak_down = (v(nom_d) - v(vddd_down)) / 1k
meas tran comp_rise when v(comp)=high_a/2 rise=1
meas tran comp_fall when v(comp)=high_a/2 fall=1
meas tran down_rise when v(down)=logic_a/2 rise=1
meas tran down_fall when v(down)=logic_a/2 fall=1
meas tran down_low avg leak_down from=1u to=1.95u
meas tran down_high avg leak_down from=3u to=3.95u
if comp_rise < -1e29 or comp_fall < -1e29 or down_rise < -1e29 or down_fall < -1e29
  echo "ERROR: level_down did not switch"
  quit 1
end
if down_low < -1e29 or down_high < -1e29
  echo "ERROR: level_down leakage not measured"
  quit 1
end
let down_level_low = -1e30
let down_level_high = -1e30
meas tran down_level_low find v(down) at=1.9u
meas tran down_level_high find v(down) at=3.9u
if down_level_low > 0.05 * logic_a or down_level_high < 0.95 * logic_a
  echo "ERROR: level_down output has the wrong sense or level"
  quit 1
end
let down_rise_ns = (down_rise - comp_rise) * 1e9
let down_fall_ns = (down_fall - comp_fall) * 1e9
let down_static_na = max(abs(down_low), abs(down_high)) * 1e9

echo "rise_ns = $&rise_a"
echo "fall_ns = $&fall_a"
echo "rise_goff_ns = $&rise_g"
echo "fall_goff_ns = $&fall_g"
echo "rise_wide_ns = $&rise_w"
echo "fall_wide_ns = $&fall_w"
echo "skew_ns = $&skew_ns"
echo "cross_rise_pct = $&cross_rise_a"
echo "cross_fall_pct = $&cross_fall_a"
echo "cross_goff_rise_pct = $&cross_rise_g"
echo "cross_goff_fall_pct = $&cross_fall_g"
echo "cross_wide_rise_pct = $&cross_rise_w"
echo "cross_wide_fall_pct = $&cross_fall_w"
echo "static_na = $&static_na"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "down_static_na = $&down_static_na"
.endc
.end
