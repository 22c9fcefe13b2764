* jujrad integrator OTA, gain-boosted folded cascode
.subckt ota inp inn out ibias vdda vssa

* bias from the 1 uA pin current
XMP0 ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u ng=1          ; 1 uA reference diode
XMP5 nb ibias vdda vdda sg13_hv_pmos w=1u l=4u ng=1             ; half the reference
XMN7 nb nb vssa vssa sg13_hv_nmos w=1u l=4u ng=1                ; tail and sink reference
XMP6 vcn ibias vdda vdda sg13_hv_pmos w=1u l=4u ng=1            ; half the reference
XMN8 vcn vcn sn vssa sg13_hv_nmos w=1.33u l=1u ng=1             ; replica of MN5 density
XMN9 sn vcn vssa vssa sg13_hv_nmos w=0.3u l=6u ng=1             ; sets mirror Vds 0.3 V

* input pair and tail
XMN0 tail nb vssa vssa sg13_hv_nmos w=18u l=4u ng=4             ; 10 uA tail
XMN1 fl inp tail vssa sg13_hv_nmos w=100u l=2u ng=10            ; weak inversion, gm 115 uS
XMN2 fr inn tail vssa sg13_hv_nmos w=100u l=2u ng=10            ; weak inversion, gm 115 uS

* folding sources and cascodes
XMP1 fl ibias vdda vdda sg13_hv_pmos w=17u l=4u ng=2            ; 8.2 uA, long for ro
XMP2 fr ibias vdda vdda sg13_hv_pmos w=17u l=4u ng=2            ; 8.2 uA, long for ro
XMP3 mir g3 fl vdda sg13_hv_pmos w=8u l=1u ng=2                 ; short, folding pole high
XMP4 out g4 fr vdda sg13_hv_pmos w=8u l=1u ng=2                 ; short, folding pole high

* The PMOS cascodes are boosted on both sides. Tying MP3 to the output side's
* booster instead lets g4 steer the left branch through fl and costs 20 dB.
XMPB1 g4 fr vdda vdda sg13_hv_pmos w=4u l=1u ng=1               ; fr at vdda less 0.7 V
XMNB1 g4 nb vssa vssa sg13_hv_nmos w=1u l=4u ng=1               ; 0.5 uA booster load
XMPB2 g3 fl vdda vdda sg13_hv_pmos w=4u l=1u ng=1               ; matches MPB1
XMNB2 g3 nb vssa vssa sg13_hv_nmos w=1u l=4u ng=1               ; matches MNB1

* cascode mirror load
XMN5 mir vcn bl vssa sg13_hv_nmos w=8u l=1u ng=2                ; short, mirror pole high
XMN6 out g6 br vssa sg13_hv_nmos w=8u l=1u ng=2                 ; boosted, length not needed
XMN3 bl mir vssa vssa sg13_hv_nmos w=4u l=1u ng=2               ; small gate load on mir
XMN4 br mir vssa vssa sg13_hv_nmos w=4u l=1u ng=2               ; matches MN3

* NMOS cascode booster, holds br at bl so the mirror sees equal Vds. Its inputs
* sit near 0.3 V, hence the PMOS pair, sized for a large Vsg to leave MPB headroom.
XMPT tb ibias vdda vdda sg13_hv_pmos w=1u l=4u ng=1             ; 0.5 uA booster tail
XMPA da bl tb vdda sg13_hv_pmos w=1u l=2u ng=1                  ; strong inversion, high Vsg
XMPB g6 br tb vdda sg13_hv_pmos w=1u l=2u ng=1                  ; strong inversion, high Vsg
XMNA da da vssa vssa sg13_hv_nmos w=1u l=2u ng=1                ; booster mirror
XMNB g6 da vssa vssa sg13_hv_nmos w=1u l=2u ng=1                ; booster mirror

* Compensation sits across the inputs, not on OUT, so the ramp lag (load on OUT
* over gm) stays small. It sets the reset loop below the T-switch pole.
XC1 inn inp cap_cmim w=26u l=26u                                ; 1 pF, reset margin
.ends ota
