* jujrad integrator copy for the small-signal benches

* PSP's noise node of an off device is all but floating, and with gmin at 1e-18
* the operating point fails at random. 1e-13 S from every node stabilises it
* and is far below any conductance that sets the loop.
.option rshunt=1e13

* One integrator around the real OTA. The loop is broken at the OTA output:
* vprobe carries the voltage injection and iprobe the current injection.
* The 1 uA DC pair runs through vprobe and ldc only, so the OTA is unloaded, but
* their branch currents stay well above abstol, which the operating point needs.
.subckt loop_copy oo out vdda reset=0 input=1
xota vref sum oo ibias vdda 0 ota
vprobe out oo dc 0 ac {1-tian}
iprobe 0 oo dc 1u ac {tian}
iprobe_return sum 0 dc 1u
ibias ibias 0 1u

* reference through its source impedance
vvref vref_src 0 1.8
rvref vref_src vref 100

* feedback capacitors and switches
xcap sum out x 0 cap_bank
xsw in sum out x vref rst rstb rstg rstgb ing ingb rng rngb vdda 0 switches

* switch gates at their levels
vrst rst 0 {reset*vdd}
vrstb rstb 0 {(1-reset)*vdd}
vrstg rstg 0 {reset*vgoff}
vrstgb rstgb 0 {(1-reset)*vgoff}
ving ing 0 {input*vgoff}
vingb ingb 0 {(1-input)*vgoff}
vrng rng 0 {range_b*vdd}
vrngb rngb 0 {(1-range_b)*vdd}

* sensor
rsensor in vref 1.15e13
csensor in vref {max(cin,1e-18)}

* wire loads and comparator input
csum sum 0 20f
cout out 0 20f
ccomp out 0 20f

* DC path across the feedback capacitor, its pole sits near 300 Hz. The solver
* does not find the integrator's operating point through 10 GOhm alone, so the
* inductor shorts it at DC and is open from a few hertz up.
rdc sum out 10g noisy=0
ldc sum out 1e12
.ends loop_copy
