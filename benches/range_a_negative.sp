jujrad range A with a negative input: zero cycle, -20 pA, then 100 pA at 1 MHz
* The -20 pA conversion must end at once with under set and code 0, and the next
* conversion must read 100 pA as usual. Its ideal is taken as the clamped code 0.
.param tclk = 1u
.param iref_value = 200p
.param range_value = 0
.param t_first = {1560*tclk}
.csparam t_first = {t_first}

* sensor current steps while the channel is idle
isensor vref in pwl(0 -20p {2200*tclk} -20p {2201*tclk} 100p)

vstart start_s vssa pwl(0 0
+ {1560*tclk} 0 {1560*tclk+1n} {vdig} {1562*tclk} {vdig} {1562*tclk+1n} 0
+ {2300*tclk} 0 {2300*tclk+1n} {vdig} {2302*tclk} {vdig} {2302*tclk+1n} 0)

.control
set tran_step = "20n"
set tran_stop = "2800u"
set tran_max = "100n"
set names = ( "minus20" "100" )
set ideals = ( "0" "128" )
.endc

.include $ROOT/benches/conversion.inc
.end
