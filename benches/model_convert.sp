jujrad model bench, transistor side: zero cycle, then 100 pA in range A at 1 MHz
.param tclk = 1u
.param iref_value = 200p
.param range_value = 0
.param t_first = {1560*tclk}
.csparam t_first = {t_first}

isensor vref in 100p

vstart start_s vssa pwl(0 0
+ {1560*tclk} 0 {1560*tclk+1n} {vdig} {1562*tclk} {vdig} {1562*tclk+1n} 0)

.control
set tran_step = "20n"
set tran_stop = "2420u"
set tran_max = "100n"
set names = ( "100" )
set ideals = ( "128" )
.endc

.include $ROOT/benches/conversion.inc
.end
