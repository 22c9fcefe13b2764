* jujrad input protection: every junction on the in pin held at zero bias
* The guard is the vref net. Its n-well holds the only junction on IN, so that
* diode sees just the millivolts by which IN floats while the input is off. The
* guard's own clamps to the rails leak from the vref pin, which is low impedance.
.subckt input_esd in in_switch vref vdda vssa

* IN up to the guard
* 400 um2 keeps the forward drop near 5 V at 10 mA through the model's series
* resistance (172 kohm um2), and its current at 15 mV to about 2 fA at 50 C.
XD1 in vref dpantenna w=20u l=20u

* series resistor to the input switch, poly over the guard well
* 1 kohm with the 10 pF sensor is 10 ns, under 1 % of the 130 kohm restore path
* through the switches.
XR1 in in_switch vref rppd w=1u l=3.5u

* guard clamps, sized as XD1 for the same current
XD3 vref vdda dpantenna w=20u l=20u      ; p+ at the guard in an n-well at vdda
XD4 vssa vref dpantenna w=20u l=20u      ; p+ at vssa in the guard well
.ends input_esd
