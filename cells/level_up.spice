* vddd to vhi level shifter, true and complement outputs
.subckt level_up in out outb vddd vhi vssa

* input complement
XMPI inb in vddd vddd sg13_hv_pmos w=0.6u l=0.4u
XMNI inb in vssa vssa sg13_hv_nmos w=0.3u l=0.45u

* cross-coupled latch
XMN1 latch in vssa vssa sg13_hv_nmos w=2u l=0.45u
XMN2 latchb inb vssa vssa sg13_hv_nmos w=2u l=0.45u
XMP1 latch latchb vhi vhi sg13_hv_pmos w=0.3u l=1u
XMP2 latchb latch vhi vhi sg13_hv_pmos w=0.3u l=1u

* output inverters
* The output PMOS are long and weak. Each rising output then waits for the slower
* latch edge on the other side, and out and outb cross near mid-swing.
XMP3 out latch vhi vhi sg13_hv_pmos w=0.3u l=0.8u
XMN3 out latch vssa vssa sg13_hv_nmos w=0.5u l=0.45u
XMP4 outb latchb vhi vhi sg13_hv_pmos w=0.3u l=0.8u
XMN4 outb latchb vssa vssa sg13_hv_nmos w=0.5u l=0.45u
.ends
