jujrad sink: each device's share of the charge drawn out of SUM, from .noise
* The sink alone with 20 pF on the pin, steered to a held SUM whose current is read.
* The device names are the schematic's, so this bench runs on the schematic only.

.param cpin=20p
.param n0=20
.param tclk = {range_b ? 50u : 1u}
.param iref_value = {range_b ? 10p : 200p}
.param f_low = {1/(100*256*tclk)}
.csparam tclk = {tclk}
.csparam iref_value = {iref_value}
.csparam n0 = {n0}
.csparam f_low = {f_low}

vdda vdda 0 {vdd} ac 1
vsink_ref sink_ref 0 1.8
xsink_bias sink_ibias sink_ibias vdda vdda sg13_hv_pmos w=2u l=4u
isink_bias sink_ibias 0 1u
vsteer steer 0 {vdd}
vsteerb steerb 0 0

iref iref 0 {iref_value}
rref iref 0 1e15
cref iref 0 {cpin}
vsum sum sink_ref 0
hsum isum 0 vsum 1
xsink sum sink_ref iref iref steer steerb sink_ibias vdda 0 sink

.control
set num_threads=1
echo "tclk = $&tclk"
echo "iref_value = $&iref_value"
echo "n0 = $&n0"
op
noise v(isum) vdda dec 40 $&f_low 1g 1
setplot previous
wrdata sum.txt onoise_spectrum
wrdata device_bias.txt onoise_n.xsink_bias.nsg13_hv_pmos
wrdata device_xn1.txt onoise_n.xsink.xn1.nsg13_hv_nmos
wrdata device_xn2.txt onoise_n.xsink.xn2.nsg13_hv_nmos
wrdata device_xn3.txt onoise_n.xsink.xn3.nsg13_hv_nmos
wrdata device_xn4.txt onoise_n.xsink.xn4.nsg13_hv_nmos
wrdata device_xn5.txt onoise_n.xsink.xn5.nsg13_hv_nmos
wrdata device_xn6.txt onoise_n.xsink.xn6.nsg13_hv_nmos
wrdata device_xn7.txt onoise_n.xsink.xn7.nsg13_hv_nmos
wrdata device_xn8.txt onoise_n.xsink.xn8.nsg13_hv_nmos
wrdata device_xn9.txt onoise_n.xsink.xn9.nsg13_hv_nmos
wrdata device_xn10.txt onoise_n.xsink.xn10.nsg13_hv_nmos
wrdata device_xp2.txt onoise_n.xsink.xp2.nsg13_hv_pmos
wrdata device_xp3.txt onoise_n.xsink.xp3.nsg13_hv_pmos
wrdata device_xp4.txt onoise_n.xsink.xp4.nsg13_hv_pmos
wrdata device_xp5.txt onoise_n.xsink.xp5.nsg13_hv_pmos
wrdata device_xp6.txt onoise_n.xsink.xp6.nsg13_hv_pmos
wrdata device_xr1.txt onoise_n.xsink.xr1.nr1
wrdata device_xr2.txt onoise_n.xsink.xr2.nr1
.endc
.end
