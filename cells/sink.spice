* jujrad reference steering sink
* The bench reference is drawn straight out of the iref pin through the cascode, so
* no mirror ratio enters the gain. Both steering drains sit at vref potential, so the
* cascode drain does not move when the current is steered. The cascode is regulated:
* an amplifier holds the pin at vlevel, so only the cascode gate moves between ranges.
* sense is the amplifier's input, joined to iref at the level above.
* Within the loop bandwidth the pin follows the amplifier's input noise, and every
* movement of the pin is charge drawn through SUM. The pair and the level device are
* therefore large and in weak inversion, the mirror is long and in strong inversion,
* and a resistor rather than the devices' output resistance sets the gain. With 20 pF
* on the pin, XN4, XP3, XP4 and the cascode XN3's own noise make about a fifth each of
* the charge noise in range A, the mirror 7 % and XR1 3 % (make noise-devices).
.subckt sink sum dump iref sense steer steerb ibias vdda vssa

* steering pair
XN1 sum steer c vssa sg13_hv_nmos w=0.3u l=0.45u       ; small edge charge on SUM
XN2 dump steerb c vssa sg13_hv_nmos w=0.3u l=0.45u     ; matches XN1

* cascode on the iref pin
XN3 c vcas iref vssa sg13_hv_nmos w=1u l=4u            ; long, high output resistance
XC1 vssa iref cap_cmim w=36.5u l=36.5u                 ; 2 pF, sets the loop's fast end; bottom plate on the pin

* pin level
* The dump node sits at vref, so the level's current comes from the reference and
* not from VDDA, whose ripple would otherwise reach the pin.
XR1 dump vlevel vssa rhigh w=0.5u l=33.25u b=3                 ; 3 uA, four segments
XN4 vlevel vlevel vssa vssa sg13_hv_nmos w=160u l=8u ng=8   ; weak inversion, 1280 um2 for flicker

* regulating amplifier, PMOS pair
XP2 tail ibias vdda vdda sg13_hv_pmos w=12u l=4u                ; 6 uA tail
XP3 mirror vlevel tail vdda sg13_hv_pmos w=320u l=2u ng=16      ; weak inversion, 640 um2 for flicker
XP4 vcas sense tail vdda sg13_hv_pmos w=320u l=2u ng=16
XN5 mirror mirror vssa vssa sg13_hv_nmos w=8u l=40u             ; gm a fifth of the pair's
XN6 vcas mirror vssa vssa sg13_hv_nmos w=8u l=40u
XR2 vcas mirror vssa rhigh w=0.5u l=38.46u b=25                ; about 38 dB, loop margin at 200 pA

* gate clamp
* A replica of the cascode, diode connected from the gate to a level of its own,
* so that its current at start-up never moves vlevel.
XP5 vclamp ibias vdda vdda sg13_hv_pmos w=0.5u l=10u
XN8 vclamp vclamp vssa vssa sg13_hv_nmos w=2u l=3u     ; current density of XN4
XN7 vcas vcas vclamp vssa sg13_hv_nmos w=1u l=4u       ; replica of XN3

* pin pull-down
* A pin that starts far above vlevel drives vcas to the ground rail, and the reference
* alone would take seconds to drain 20 pF in range B. XN9 drains it while vcas sits
* below about 0.5 V, which never happens in regulation.
XP6 drain_on ibias vdda vdda sg13_hv_pmos w=0.3u l=20u   ; about 20 nA
XN10 drain_on vcas vssa vssa sg13_hv_nmos w=1u l=1u
XN9 iref drain_on vssa vssa sg13_hv_nmos w=0.3u l=10u   ; long, 6 fA off at ff_hot
.ends sink
