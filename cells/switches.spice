* jujrad reset, input and range switches
* The PMOS devices that touch SUM have their n-well at vref and are turned off at
* vgoff (vref + 1 V) instead of vdda, which keeps their gate-induced drain leakage
* in the attoampere range.
.subckt switches in sum out x vref rst rstb rstg rstgb ing ingb rng rngb vdda vssa

* reset T-switch, SUM side
XN1 mid rst sum vssa sg13_hv_nmos w=0.3u l=0.45u     ; minimum, leakage at SUM
XP1 mid rstgb sum vref sg13_hv_pmos w=0.3u l=0.4u    ; minimum, off at vgoff

* reset T-switch, OUT side
XN2 out rst mid vssa sg13_hv_nmos w=1u l=0.45u       ; low resistance in reset
XP2 out rstb mid vdda sg13_hv_pmos w=2u l=0.4u       ; covers OUT near vdda

* mid node held at vref while reset is open
XN3 mid rstb vref vssa sg13_hv_nmos w=0.5u l=0.45u
XP3 mid rst vref vdda sg13_hv_pmos w=0.5u l=0.4u

* input switch and its dummy
* The dummy is already at the minimum width, so the balance is trimmed on the switch,
* on the extracted netlist and behind input_esd: the drawn ing gate runs between two SUM
* strips and couples to SUM about twice as much as ingb does, and input_esd's 1 kohm
* sends more of the edge to SUM (+0.023 fC at 0.71 um). 0.68 um nulls the input-off
* charge to within 0.003 fC at every corner, where the schematic alone reads about +0.1 fC.
XP4 sum ingb in vref sg13_hv_pmos w=0.68u l=0.4u     ; n-well at vref, charge stays off vdda
XP5 sum ing sum vref sg13_hv_pmos w=0.3u l=0.4u      ; takes back the SUM share

* range B: x to out
XN6 x rng out vssa sg13_hv_nmos w=1u l=0.45u
XP6 x rngb out vdda sg13_hv_pmos w=2u l=0.4u

* range A: x to vref
XN7 x rngb vref vssa sg13_hv_nmos w=1u l=0.45u
XP7 x rng vref vdda sg13_hv_pmos w=2u l=0.4u
.ends switches
