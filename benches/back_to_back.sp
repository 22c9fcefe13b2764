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

* time points on the clock's rising edges
* The clock's bridge reads the clock only at the simulator's time points, so with 100 ns
* steps it can see a rising edge up to 100 ns late, and a comparator edge that comes in
* that time is counted on the one clock edge or the next by chance. At ss_cold the first
* code's comparator edge came 19 ns after a clock edge and the two codes differed by one
* with the same fraction. Each corner of this saw-tooth is a breakpoint, 2 ns after a
* rising edge's mid-point, so the bridge sees every rising edge within 2 ns.
vmark mark 0 pwl(0 0 {0.25*tclk+2n} 0 {1.25*tclk+2n} 1) r={0.25*tclk+2n}
rmark mark 0 1

.include $ROOT/benches/conversion.inc

* The code step is what the sensor node's memory would show. It also moves by one count
* where the two comparator edges straddle a clock edge, which the counters cannot tell
* from memory, so the step of the fractions, before the counters round them, is read
* beside it (doc/design_notes.md, Channel simulation).
.control
let code_step = code_second - code_first
echo "code_step = $&code_step"
let frac_step = frac_err_second - frac_err_first
echo "frac_step = $&frac_step"
.endc
.end
