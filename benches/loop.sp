jujrad integrator loop gain by Tian's method

.param vgoff=2.8
.param tian=0

.include $ROOT/benches/integrator.inc

vdda vdda 0 {vdd}

* integrate, then reset with the input on and off
xint oo_int out_int vdda loop_copy reset=0 input=1
xron oo_ron out_ron vdda loop_copy reset=1 input=1
xroff oo_roff out_roff vdda loop_copy reset=1 input=0

* lag of SUM behind OUT: the integrate copy closed, an AC current into IN
* No probe breaks this loop, so the OTA drives its own load, and -(v(sum) - v(vref))/v(out)
* is 1/A of the OTA as the integrator loads it.
xlag_ota lag_vref lag_sum lag_out lag_ibias vdda 0 ota
ilag_bias lag_ibias 0 1u
vlag_ref lag_ref_src 0 1.8
rlag_ref lag_ref_src lag_vref 100
xlag_cap lag_sum lag_out lag_x 0 cap_bank
xlag_sw lag_in lag_sum lag_out lag_x lag_vref 0 vdda 0 lag_goff lag_goff 0 lag_rng lag_rngb vdda 0 switches
vlag_goff lag_goff 0 {vgoff}
vlag_rng lag_rng 0 {range_b*vdd}
vlag_rngb lag_rngb 0 {(1-range_b)*vdd}
rlag_sensor lag_in lag_vref 1.15e13
clag_sensor lag_in lag_vref {max(cin,1e-18)}
clag_sum lag_sum 0 20f
clag_out lag_out 0 20f
clag_comp lag_out 0 20f
rlag_dc lag_sum lag_out 10g noisy=0
llag_dc lag_sum lag_out 1e12
ilag_in 0 lag_in dc 0 ac {1-tian}

* open-loop gain: unity feedback at DC through the inductor, inn held by 1 F
xol ol_inp ol_inn ol_out ol_ibias vdda 0 ota
vol_inp ol_inp ol_ref dc 0 ac {1-tian}
vol_ref ol_ref 0 1.8
lol ol_out ol_inn 1e12
col ol_inn ol_ref 1
iol ol_ibias 0 1u
col_load ol_out 0 40f

* transconductance: output held at 1.8 V
xgm gm_inp gm_ref gm_out gm_ibias vdda 0 ota
vgm_inp gm_inp gm_ref dc 0 ac {1-tian}
vgm_ref gm_ref 0 1.8
vgm_out gm_out 0 1.8
igm gm_ibias 0 1u

.control
set num_threads=1

* voltage injection
op
ac dec 40 1 10g
let tv_int = -v(oo_int)/v(out_int)
let tv_ron = -v(oo_ron)/v(out_ron)
let tv_roff = -v(oo_roff)/v(out_roff)

* open-loop gain and gm at the first point, 1 Hz
let a0_db = vdb(ol_out)[0]
let gm_us = real(i(vgm_out))[0]*1e6
if (a0_db < 40) | (gm_us < 1)
  echo "ERROR: open-loop gain or gm out of range"
  quit 1
end

* OTA unity-gain frequency from 1/A = 1/A0 + jf/fu at 10 kHz
* The lag of SUM behind a ramp at OUT needs the OTA's own fu. ugf_hz is the loop's
* crossover, fu times the feedback factor.
let inv_gain = (v(lag_vref) - v(lag_sum))/v(lag_out)
let fu_all = real(frequency)/imag(inv_gain)
if abs(real(frequency[160]) - 1e4) > 1
  echo "ERROR: the loop bench's sweep has no point at 10 kHz"
  quit 1
end
let fu_hz = fu_all[160]
if fu_hz < 1e6
  echo "ERROR: OTA unity-gain frequency out of range"
  quit 1
end

* current injection
alterparam tian=1
reset
ac dec 40 1 10g
let ti_int = (1 + i(v.xint.vprobe))/(-i(v.xint.vprobe))
let ti_ron = (1 + i(v.xron.vprobe))/(-i(v.xron.vprobe))
let ti_roff = (1 + i(v.xroff.vprobe))/(-i(v.xroff.vprobe))
let t_int = (ac1.tv_int*ti_int - 1)/(ac1.tv_int + ti_int + 2)
let t_ron = (ac1.tv_ron*ti_ron - 1)/(ac1.tv_ron + ti_ron + 2)
let t_roff = (ac1.tv_roff*ti_roff - 1)/(ac1.tv_roff + ti_roff + 2)

* integrate loop gain into the run folder, for the datasheet plots
let gain_db = db(t_int)
let phase_deg = 180/pi*cph(t_int)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg

* phase margin at every fall through 0 dB, the worst one kept
foreach name int ron roff
  let tcur = t_$name
  let mag = db(tcur)
  let phs = 180/pi*cph(tcur)
  let fr = real(frequency)
  if abs(phs[0]) > 90
    echo "ERROR: loop gain of $name is not negative feedback at 1 Hz"
    quit 1
  end
  let npts = length(mag)
  let pm_min = 1000
  let f_last = 0
  let k = 1
  while k < npts
    if (mag[k-1] >= 0) & (mag[k] < 0)
      let frac = mag[k-1]/(mag[k-1] - mag[k])
      let pm_k = 180 + phs[k-1] + frac*(phs[k] - phs[k-1])
      if pm_k < pm_min
        let pm_min = pm_k
      end
      let f_last = fr[k-1]*(fr[k]/fr[k-1])^frac
    end
    let k = k + 1
  end
  if f_last = 0
    echo "ERROR: loop gain of $name never falls through 0 dB"
    quit 1
  end
  let pm_$name = pm_min
  let ugf_$name = f_last
end

let pm_deg = pm_int
let pm_reset_deg = min(pm_ron, pm_roff)
let ugf_hz = ugf_int
let a0_db = ac1.a0_db
let gm_us = ac1.gm_us
let fu_hz = ac1.fu_hz
echo "pm_deg = $&pm_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "ugf_hz = $&ugf_hz"
echo "a0_db = $&a0_db"
echo "gm_us = $&gm_us"
echo "fu_hz = $&fu_hz"
.endc
.end
