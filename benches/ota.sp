jujrad ota open-loop gain

* With gmin at 1e-18 the operating point fails at random, because PSP's noise
* node of an off device is all but floating. 1e-13 S from every node fixes it
* and is far below any conductance that sets the gain.
.option rshunt=1e13

vdda vdda 0 {vdd}

* unity feedback at DC through the inductor, inn held by 1 F
xota inp inn out ibias vdda 0 ota
vinp inp ref dc 0 ac 1
vref ref 0 1.8
lfeedback out inn 1e12
chold inn ref 1
ibias ibias 0 1u
cload out 0 40f

* transconductance: output held at 1.8 V
xgm gm_inp gm_ref gm_out gm_ibias vdda 0 ota
vgm_inp gm_inp gm_ref dc 0 ac 1
vgm_ref gm_ref 0 1.8
vgm_out gm_out 0 1.8
igm gm_ibias 0 1u

.control
set num_threads=1
op
ac dec 40 1 10g

let a0_db = vdb(out)[0]
let gm_us = real(i(vgm_out))[0]*1e6
if (a0_db < 40) | (gm_us < 1)
  echo "ERROR: open-loop gain or gm out of range"
  quit 1
end

* first fall through 0 dB
let mag = vdb(out)
let fr = real(frequency)
let npts = length(mag)
let ugf_hz = 0
let k = 1
while k < npts
  if (mag[k-1] >= 0) & (mag[k] < 0) & (ugf_hz = 0)
    let frac = mag[k-1]/(mag[k-1] - mag[k])
    let ugf_hz = fr[k-1]*(fr[k]/fr[k-1])^frac
  end
  let k = k + 1
end
if ugf_hz = 0
  echo "ERROR: open-loop gain never falls through 0 dB"
  quit 1
end

echo "a0_db = $&a0_db"
echo "ugf_hz = $&ugf_hz"
echo "gm_us = $&gm_us"
.endc
.end
