jujrad range change from A to B: first code after the wait, 9.5 pA
* The operating point is taken in range A with its 200 pA reference, so the sink starts
* settled there. Four counts after reset release the range pin, the reference and the
* clock change to range B together, and the sequencer waits 640 counts before the
* start runs a zero cycle and one conversion. The sequencer only waits while the
* 1 MHz clock runs, so the run may step over its edges.
.param tclk = 1u
.param iref_value = 200p
.param range_value = 0
.param t_first = {4u + 660*50u}
.csparam t_first = {t_first}

isensor vref in 9.5p

vstart start_s vssa pwl(0 0 {t_first} 0 {t_first+1n} {vdig} {t_first+100u} {vdig} {t_first+100u+1n} 0)

.control
set tran_step = "1u"
set tran_stop = "80m"
set tran_max = "5u"
set names = ( "9p5" )
set ideals = ( "243.2" )
.endc

.include $ROOT/benches/conversion.inc

* the change
.param t_change = 4u
.param tclk_after = 50u
.param range_after = 1
.param iref_after = 10p
.end
