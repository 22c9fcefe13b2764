jujrad sink: regulating loop gain by Tian's method

.param iref_value = 200p
.param cpin = 1p
.param tian = 0

* supplies and bias
vdda vdda 0 {vdd}
vvref vref_src 0 1.8
rvref vref_src vref 100
xdiode ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u
ibias ibias 0 1u

* bench reference with the pin capacitance under test
iref iref 0 {iref_value}
rref iref 0 1e15
cref iref 0 {max(cpin, 1e-18)}

* The loop is broken between the pin and the amplifier's sense input, whose
* gate is the only load there.
vprobe sense iref dc 0 ac {1-tian}
iprobe 0 iref dc 0 ac {tian}

* steered to the dump node, gates at the rails
vsteer steer 0 0
vsteerb steerb 0 {vdd}
xsink vref vref iref sense steer steerb ibias vdda 0 sink

.control
set num_threads=1
op
ac dec 40 1 1g
let tv = -v(iref)/v(sense)
alterparam tian=1
reset
ac dec 40 1 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(t)
let phs = 180/pi*cph(t)
let fr = real(frequency)
let dc_gain_db = mag[0]
if abs(phs[0]) > 90
  echo "ERROR: loop gain is not negative feedback at 1 Hz"
  quit 1
end
let npts = length(mag)
let pm_min = 1000
let f_cross = 0
let k = 1
while k < npts
  if (mag[k-1] >= 0) & (mag[k] < 0)
    let frac = mag[k-1]/(mag[k-1] - mag[k])
    let pm_k = 180 + phs[k-1] + frac*(phs[k] - phs[k-1])
    if pm_k < pm_min
      let pm_min = pm_k
    end
    let f_cross = fr[k-1]*(fr[k]/fr[k-1])^frac
  end
  let k = k + 1
end
if f_cross = 0
  echo "ERROR: loop gain never falls through 0 dB"
  quit 1
end
let pm_deg = pm_min
let ugf_hz = f_cross
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
