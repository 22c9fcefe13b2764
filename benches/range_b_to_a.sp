jujrad range change from B to A: first code after the wait, 190 pA
* The operating point is taken in range B with its 10 pA reference, so the sink starts
* settled there. Four counts after reset release the range pin, the reference and the
* clock change to range A together, and the sequencer waits 1536 counts before the
* start runs a zero cycle and one conversion.
.param tclk = 50u
.param iref_value = 10p
.param range_value = 1
.param t_first = {200u + 1560u}
.csparam t_first = {t_first}

isensor vref in 190p

vstart start_s vssa pwl(0 0 {t_first} 0 {t_first+1n} {vdig} {t_first+2u} {vdig} {t_first+2u+1n} 0)

.control
set tran_step = "20n"
set tran_stop = "2800u"
set tran_max = "100n"
set names = ( "190" )
set ideals = ( "243.2" )
.endc

.include $ROOT/benches/conversion.inc

* the change
.param t_change = 200u
.param tclk_after = 1u
.param range_after = 0
.param iref_after = 200p
.end
