jujrad range A: two 190 pA conversions back to back
* The second start comes a few counts after the first code is valid, so the sensor node
* has only the 32 reset counts to return to SUM.
.param tclk = 1u
.param iref_value = 200p
.param range_value = 0
.param t_first = {1560*tclk}
.csparam t_first = {t_first}

isensor vref in 190p

* first start runs the zero cycle and a conversion, the
* second comes a few counts after the first code is out (valid near 2425 counts)
vstart start_s vssa pwl(0 0
+ {1560*tclk} 0 {1560*tclk+1n} {vdig} {1562*tclk} {vdig} {1562*tclk+1n} 0
+ {2430*tclk} 0 {2430*tclk+1n} {vdig} {2432*tclk} {vdig} {2432*tclk+1n} 0)

.control
set tran_step = "20n"
set tran_stop = "3100u"
set tran_max = "100n"
set names = ( "first" "second" )
set ideals = ( "243.2" "243.2" )
.endc

.include $ROOT/benches/conversion.inc

.control
let code_step = code_second - code_first
echo "code_step = $&code_step"
.endc
.end
