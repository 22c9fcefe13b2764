* jujrad reference steering sink
* The bench reference is drawn straight out of the iref pin through the cascode, so
* no mirror ratio enters the gain. Both steering drains sit at vref potential, so the
* cascode drain does not move when the current is steered.
.subckt sink sum dump iref steer steerb ibias vdda vssa

* steering pair
XN1 sum steer c vssa sg13_hv_nmos w=0.3u l=0.45u       ; small edge charge on SUM
XN2 dump steerb c vssa sg13_hv_nmos w=0.3u l=0.45u     ; matches XN1

* cascode on the iref pin
XN3 c vcas iref vssa sg13_hv_nmos w=1u l=4u            ; long, high output resistance

* cascode gate bias, about 0.2 uA
XP1 vcas ibias vdda vdda sg13_hv_pmos w=1u l=10u       ; about 1/5 of the ibias diode
XN4 vcas vcas n1 vssa sg13_hv_nmos w=1u l=4u
XN5 n1 n1 vssa vssa sg13_hv_nmos w=1u l=4u             ; two diodes, pin near 1 V
.ends sink
