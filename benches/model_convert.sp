jujrad model bench, transistor side: zero cycle, then 100 pA in range A at 1 MHz
.param tclk = 1u
.param iref_value = 200p
.param range_value = 0
.param t_first = {1560*tclk}
.csparam t_first = {t_first}

isensor vref in 100p

vstart start_s vssa pwl(0 0
+ {1560*tclk} 0 {1560*tclk+1n} {vdig} {1562*tclk} {vdig} {1562*tclk+1n} 0)

* The fraction is compared with the model's within 0.1 count, so the run takes 20 ns
* steps where range_a takes 100 ns. At tt the fraction read -0.087 at 100 ns and -0.044
* to -0.064 at 50, 20 and 10 ns.
.control
set tran_step = "20n"
set tran_stop = "2420u"
set tran_max = "20n"
set names = ( "100" )
set ideals = ( "128" )
.endc

.include $ROOT/benches/conversion.inc
.end
