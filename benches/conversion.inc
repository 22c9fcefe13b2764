* jujrad conversion measurement: a zero cycle and three conversions sharing it
* The deck sets the string lists names and ideal_codes (256 Iin/Iref, one for each
* conversion), t_first (the time of the first start) and the tran arguments.
.include $ROOT/benches/harness.inc

.control
set num_threads=1
save v(code) v(n0) v(valid) v(over) v(zero_bad) v(vddd) i(vdda) i(vddd) i(vgoff_src)
* tran arguments as text: numbers passed through $& come out with an upper-case
* exponent, which tran misreads, and the run then crawls
tran $tran_step $tran_stop 0 $tran_max

* ideal codes from the deck
let ideal = vector($#ideal_codes)
let k = 0
foreach ideal_code $ideal_codes
  let ideal[k] = $ideal_code
  let k = k + 1
end

let validn = v(valid) / v(vddd)
let overn = v(over) / v(vddd)
let zero_badn = v(zero_bad) / v(vddd)
let k = 0
foreach name $names
  unlet tvalid code_read n0_read over_read
  let rise_count = k + 1
  meas tran tvalid when validn=0.5 rise=$&rise_count
  let tread = tvalid + tclk / 2
  meas tran code_read find v(code) at=$&tread
  meas tran n0_read find v(n0) at=$&tread
  meas tran over_read find overn at=$&tread
  let code_now = floor(code_read + 0.5)
  let n0_now = floor(n0_read + 0.5)
  let err = code_now - ideal[k]
  echo "code_$name = $&code_now"
  echo "err_$name = $&err"
  echo "over_$name = $&over_read"
  let k = k + 1
end
echo "n0 = $&n0_now"

meas tran zero_bad_read find zero_badn at=$&tread
echo "zero_bad = $&zero_bad_read"
meas tran idda avg i(vdda) from=$&t_first to=$&tread
meas tran iddd avg i(vddd) from=$&t_first to=$&tread
meas tran igoff avg i(vgoff_src) from=$&t_first to=$&tread
let supply_ua = -(idda + iddd + igoff) * 1e6
echo "supply_ua = $&supply_ua"
.endc
