jujrad range A: zero cycle, then 10, 100 and 190 pA at 1 MHz
* Times in counts from reset release; the settle wait after reset is 1536 counts.
.param tclk = 1u
.param iref_value = 200p
.param range_value = 0
.param t_first = {1560*tclk}
.csparam t_first = {t_first}

* sensor current steps while the input is off
isensor vref in pwl(0 10p {2410*tclk} 10p {2411*tclk} 100p {2800*tclk} 100p {2801*tclk} 190p)

* one start per conversion, two counts wide; the first also runs the zero cycle
vstart start_s vssa pwl(0 0
+ {1560*tclk} 0 {1560*tclk+1n} {vdig} {1562*tclk} {vdig} {1562*tclk+1n} 0
+ {2460*tclk} 0 {2460*tclk+1n} {vdig} {2462*tclk} {vdig} {2462*tclk+1n} 0
+ {3000*tclk} 0 {3000*tclk+1n} {vdig} {3002*tclk} {vdig} {3002*tclk+1n} 0)

.control
set tran_step = "20n"
set tran_stop = "3620u"
set tran_max = "100n"
set names = ( "10" "100" "190" )
set ideals = ( "12.8" "128" "243.2" )
.endc

.include $ROOT/benches/conversion.inc
.end
