* two-stage comparator, NMOS input pair
.subckt comparator inp inn out ibias vdda vssa

* bias
XMPB nbias ibias vdda vdda sg13_hv_pmos w=1u l=4u
XMNB nbias nbias vssa vssa sg13_hv_nmos w=1u l=2u

* input pair and mirror load
* inp drives the diode side, which keeps Miller capacitance off the OTA output.
XMNT tail nbias vssa vssa sg13_hv_nmos w=2u l=2u
XMN1 mirror inp tail vssa sg13_hv_nmos w=8u l=1u
XMN2 first inn tail vssa sg13_hv_nmos w=8u l=1u
XMP1 mirror mirror vdda vdda sg13_hv_pmos w=2u l=4u
XMP2 first mirror vdda vdda sg13_hv_pmos w=2u l=4u

* second stage
XMP3 second first vdda vdda sg13_hv_pmos w=2u l=2u
XMN3 second nbias vssa vssa sg13_hv_nmos w=2u l=2u

* output inverter
XMP4 out second vdda vdda sg13_hv_pmos w=0.6u l=0.4u
XMN4 out second vssa vssa sg13_hv_nmos w=0.3u l=0.45u
.ends
