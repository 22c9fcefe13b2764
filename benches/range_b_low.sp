jujrad range B, low inputs: zero cycle, then 0.1, 2 and 8 pA at 20 kHz
* Same schedule as range_b. Times in counts from reset release; the settle wait
* after reset is 640 counts.
.param tclk = 50u
.param iref_value = 10p
.param range_value = 1
.param t_first = {660*tclk}
.csparam t_first = {t_first}

* sensor current steps while the input is off
isensor vref in pwl(0 0.1p {1360*tclk} 0.1p {1361*tclk} 2p {1760*tclk} 2p {1761*tclk} 8p)

* one start per conversion, two counts wide; the first also runs the zero cycle
vstart start_s vssa pwl(0 0
+ {660*tclk} 0 {660*tclk+1n} {vdig} {662*tclk} {vdig} {662*tclk+1n} 0
+ {1400*tclk} 0 {1400*tclk+1n} {vdig} {1402*tclk} {vdig} {1402*tclk+1n} 0
+ {1900*tclk} 0 {1900*tclk+1n} {vdig} {1902*tclk} {vdig} {1902*tclk+1n} 0)

.control
set tran_step = "1u"
set tran_stop = "126m"
set tran_max = "5u"
set names = ( "0p1" "2" "8" )
set ideals = ( "2.56" "51.2" "204.8" )
.endc

.include $ROOT/benches/conversion.inc
.end
