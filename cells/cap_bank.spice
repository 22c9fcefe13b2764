* jujrad integrator feedback capacitors
.subckt cap_bank sum out x vssa
* range A feedback, always in
XC1 sum out cap_cmim w=5.74u l=5.74u
* added in range B, 50 fF + 80 fF = 130 fF
XC2 sum x cap_cmim w=7.25u l=7.25u
.ends cap_bank
