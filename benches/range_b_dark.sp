jujrad range B with a dark current at IN: dark zero, then 0.5, 5 and 9.5 pA at 20 kHz
* 0.3 pA flows into IN throughout, as a sensor's dark current would. The first start
* is taken with dark high and the beam off, so its zero cycle holds the dark current
* and the codes that share it read the beam alone. Times in counts from reset release.
.param tclk = 50u
.param iref_value = 10p
.param range_value = 1
.param t_first = {660*tclk}
.csparam t_first = {t_first}

* beam on during the dark zero's de-integration, with the input off
isensor vref in pwl(0 0 {960*tclk} 0 {961*tclk} 0.5p {1360*tclk} 0.5p {1361*tclk} 5p
+ {1760*tclk} 5p {1761*tclk} 9.5p)

vstart start_s vssa pwl(0 0
+ {660*tclk} 0 {660*tclk+1n} {vdig} {662*tclk} {vdig} {662*tclk+1n} 0
+ {1400*tclk} 0 {1400*tclk+1n} {vdig} {1402*tclk} {vdig} {1402*tclk+1n} 0
+ {1900*tclk} 0 {1900*tclk+1n} {vdig} {1902*tclk} {vdig} {1902*tclk+1n} 0)

.control
set tran_step = "1u"
set tran_stop = "126m"
set tran_max = "5u"
set names = ( "0p5" "5" "9p5" )
set ideals = ( "12.8" "128" "243.2" )
.endc

.include $ROOT/benches/conversion.inc

* after the harness, whose defaults they replace
.param in_dark = 0.3p
.param t_dark = {t_first}
.end
