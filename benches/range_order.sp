jujrad range order: a zero cycle and 5 pA in range B, then 100 pA in range A
* The start in range A must run a zero cycle of its own rather than use the N0 of
* range B. The run holds the 1 MHz time step throughout, because the clock changes.
* Its fractional errors take the zero cycle of range B and the clock of range A, so
* only the codes are read.
.param tclk = 50u
.param iref_value = 10p
.param range_value = 1
.param t_first = {660*tclk}
.csparam t_first = {t_first}

* 5 pA while range B converts, 100 pA from the change on
isensor vref in pwl(0 5p 76m 5p 76.001m 100p)

vstart start_s vssa pwl(0 0
+ {660*tclk} 0 {660*tclk+1n} {vdig} {662*tclk} {vdig} {662*tclk+1n} 0
+ 77.6m 0 77.601m {vdig} 77.602m {vdig} 77.603m 0)

.control
set tran_step = "20n"
set tran_stop = "80.2m"
set tran_max = "100n"
set names = ( "5" "100" )
set ideals = ( "128" "128" )
.endc

.include $ROOT/benches/conversion.inc

* the change, once range B has converted
.param t_change = 76m
.param tclk_after = 1u
.param range_after = 0
.param iref_after = 200p
.end
