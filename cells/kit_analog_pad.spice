* the kit's analog pad, in the channel's terms
* The kit's IO netlist puts every resistor body on a substrate node sub!, which it
* never declares, so we make it global and tie it to vssa here. Each pad ties the
* same node, so a deck holds one pad.
.global sub!

.subckt kit_analog_pad in in_switch vdda vssa
xpad vssa vdda vssa vdda in in_switch sg13g2_IOPadAnalog
vsub sub! vssa 0
.ends kit_analog_pad
