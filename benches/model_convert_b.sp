jujrad model bench, transistor side: zero cycle, then 9.5 pA in range B at 20 kHz
* Times in counts from reset release; the settle wait after reset is 640 counts. The
* zero cycle and the conversion end about 865 counts after the start.
.param tclk = 50u
.param iref_value = 10p
.param range_value = 1
.param t_first = {660*tclk}
.csparam t_first = {t_first}

isensor vref in 9.5p

vstart start_s vssa pwl(0 0
+ {660*tclk} 0 {660*tclk+1n} {vdig} {662*tclk} {vdig} {662*tclk+1n} 0)

* The fraction is compared with the model's within 0.1 count, so the run takes 0.5 us
* steps where range_b takes 5 us. At tt the fraction read -0.19 at 5 us and -0.08 to
* -0.17 at 1, 0.5 and 0.25 us. The sink on its own bench passes 3.1 fA more than its
* 10 pA reference with 5 us steps and 1.0 fA with 0.5 us steps.
.control
set tran_step = "1u"
set tran_stop = "80m"
set tran_max = "0.5u"
set names = ( "9p5" )
set ideals = ( "243.2" )
.endc

.include $ROOT/benches/conversion.inc
.end
