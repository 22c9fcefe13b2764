* vdda to vddd level shifter
.subckt level_down in out vddd vssa
XMP1 inb in vddd vddd sg13_hv_pmos w=0.6u l=0.4u
XMN1 inb in vssa vssa sg13_hv_nmos w=0.3u l=0.45u
XMP2 out inb vddd vddd sg13_hv_pmos w=0.6u l=0.4u
XMN2 out inb vssa vssa sg13_hv_nmos w=0.3u l=0.45u
.ends
