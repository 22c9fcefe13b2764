* jujrad reference steering sink
* The bench reference is drawn straight out of the iref pin through the cascode, so
* no mirror ratio enters the gain. Both steering drains sit at vref potential, so the
* cascode drain does not move when the current is steered. The cascode is regulated:
* an amplifier holds the pin at vlevel, so only the cascode gate moves between ranges.
* sense is the amplifier's input, joined to iref at the level above.
.subckt sink sum dump iref sense steer steerb ibias vdda vssa

* steering pair
XN1 sum steer c vssa sg13_hv_nmos w=0.3u l=0.45u       ; small edge charge on SUM
XN2 dump steerb c vssa sg13_hv_nmos w=0.3u l=0.45u     ; matches XN1

* cascode on the iref pin
XN3 c vcas iref vssa sg13_hv_nmos w=1u l=4u            ; long, high output resistance
XC1 iref vssa cap_cmim w=36.5u l=36.5u                 ; 2 pF, sets the loop's fast end

* pin level, about 0.1 uA into one diode
XP1 vlevel ibias vdda vdda sg13_hv_pmos w=2u l=40u      ; large, the pin follows its noise
XN4 vlevel vlevel vssa vssa sg13_hv_nmos w=4u l=16u     ; large, the pin follows its noise

* regulating amplifier, PMOS pair
XP2 tail ibias vdda vdda sg13_hv_pmos w=1u l=6u        ; about 0.3 uA tail
XP3 mirror vlevel tail vdda sg13_hv_pmos w=4u l=4u     ; long pair, most of the current
XP4 vcas sense tail vdda sg13_hv_pmos w=4u l=4u
XN5 mirror mirror vssa vssa sg13_hv_nmos w=4u l=1.5u    ; short, about 40 dB in all
XN6 vcas mirror vssa vssa sg13_hv_nmos w=4u l=1.5u

* gate clamp
* A replica of the cascode, diode connected from the gate to a level of its own.
* Its source must not sit on vlevel, where its current at 200 pA feeds back into
* the amplifier's other input and latches the loop.
XP5 vclamp ibias vdda vdda sg13_hv_pmos w=0.5u l=10u
XN8 vclamp vclamp vssa vssa sg13_hv_nmos w=1u l=4u    ; W/L of XN4
XN7 vcas vcas vclamp vssa sg13_hv_nmos w=1u l=4u       ; replica of XN3

* pin pull-down
* A pin that starts far above vlevel drives vcas to the ground rail, and the reference
* alone would take seconds to drain 20 pF in range B. XN9 drains it while vcas sits
* below about 0.5 V, which never happens in regulation.
XP6 drain_on ibias vdda vdda sg13_hv_pmos w=0.3u l=20u   ; about 20 nA
XN10 drain_on vcas vssa vssa sg13_hv_nmos w=1u l=1u
XN9 iref drain_on vssa vssa sg13_hv_nmos w=0.3u l=10u   ; long, 6 fA off at ff_hot
.ends sink
