* the kit's analog pad in input_esd's slot
* This is not the channel's protection: it stands the kit's sg13g2_IOPadAnalog where
* the channel instantiates input_esd, for the contrast run of review/jujrad.pad.toml.
* The pad has no guard, so vref stays unconnected here.
.subckt input_esd in in_switch vref vdda vssa
xpad in in_switch vdda vssa kit_analog_pad
.ends input_esd
