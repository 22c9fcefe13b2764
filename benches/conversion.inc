* jujrad conversion measurement: a zero cycle and three conversions sharing it
* The deck sets the string lists names and ideals (256 Iin/Iref for each), t_first
* (the time of the first start) and the tran arguments.
.include $ROOT/benches/harness.inc

.control
set num_threads=1
save v(code) v(n0) v(n1) v(valid) v(over) v(under) v(zero_bad) v(n0_dark) v(vddd) i(vdda) i(vddd) i(vgoff_src)
+ v(xchannel.steer_dac) v(xchannel.cmp) v(vdda) v(vssa)
* tran arguments as text: numbers passed through $& come out with an upper-case
* exponent, which tran misreads, and the run then crawls
tran $tran_step $tran_stop 0 $tran_max

* fractional counts: the comparator edge after each steering edge, the zero cycle's first
let steern = (v(xchannel.steer_dac) - v(vssa)) / (v(vddd) - v(vssa))
let cmpn = (v(xchannel.cmp) - v(vssa)) / (v(vdda) - v(vssa))
meas tran steer_zero when steern=0.5 rise=1
meas tran cross_zero when cmpn=0.5 rise=1
let counts_zero = (cross_zero - steer_zero) / tclk

let validn = (v(valid) - v(vssa)) / (v(vddd) - v(vssa))
let overn = (v(over) - v(vssa)) / (v(vddd) - v(vssa))
let undern = (v(under) - v(vssa)) / (v(vddd) - v(vssa))
let n0_darkn = (v(n0_dark) - v(vssa)) / (v(vddd) - v(vssa))
let zero_badn = (v(zero_bad) - v(vssa)) / (v(vddd) - v(vssa))
let k = 0
foreach name $names
  unlet tvalid code_read n0_read n1_read over_read under_read
  let rise_count = k + 1
  meas tran tvalid when validn=0.5 rise=$&rise_count
  let tread = tvalid + tclk / 2
  meas tran code_read find v(code) at=$&tread
  meas tran n0_read find v(n0) at=$&tread
  meas tran over_read find overn at=$&tread
  meas tran under_read find undern at=$&tread
  meas tran n1_read find v(n1) at=$&tread
  let code_now = floor(code_read + 0.5)
  let n0_now = floor(n0_read + 0.5)
  let n1_now = floor(n1_read + 0.5)

  * ideal code of this name, 256 Iin/Iref
  let index = 0
  foreach value $ideals
    if index = k
      let ideal = $value
    end
    let index = index + 1
  end
  let err = code_now - ideal
  unlet steer_now cross_now
  let edge_count = k + 2
  meas tran steer_now when steern=0.5 rise=$&edge_count
  meas tran cross_now when cmpn=0.5 rise=$&edge_count
  let frac_err = (cross_now - steer_now) / tclk - counts_zero - ideal
  echo "frac_err_$name = $&frac_err"
  let frac_err_$name = frac_err
  let code_$name = code_now
  echo "code_$name = $&code_now"
  echo "err_$name = $&err"
  echo "over_$name = $&over_read"
  echo "under_$name = $&under_read"
  echo "n1_$name = $&n1_now"
  let k = k + 1
end
echo "n0 = $&n0_now"

meas tran zero_bad_read find zero_badn at=$&tread
meas tran n0_dark_read find n0_darkn at=$&tread
echo "zero_bad = $&zero_bad_read"
echo "n0_dark = $&n0_dark_read"
meas tran idda avg i(vdda) from=$&t_first to=$&tread
meas tran iddd avg i(vddd) from=$&t_first to=$&tread
meas tran igoff avg i(vgoff_src) from=$&t_first to=$&tread
let supply_ua = -(idda + iddd + igoff) * 1e6
echo "supply_ua = $&supply_ua"
.endc
