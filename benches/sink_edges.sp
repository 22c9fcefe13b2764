jujrad sink alone: charge steered into a held SUM over 256 counts, ideal steering edges

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vvref vref_src 0 1.8
rvref vref_src vref 100
xdiode ibias ibias vdda vdda sg13_hv_pmos w=2u l=4u      ; the OTA's XMP0, the channel's 1 uA bias diode
ibias ibias 0 1u

* bench reference: 200 pA sink with 1e15 ohm and 1 pF
iref iref 0 200p
rref iref 0 1e15
cref iref 0 1p

* held virtual ground on SUM
vsum sum vref 0

* Steering from ideal 0.2 ns edges through 100 ohm, close to the level shifter's
* own edges, so that only drawn cells are simulated. steer rises at 10 us and
* falls 256 counts of 1 us later.
vsteer steer_src 0 pwl(0 0 10u 0 10.0002u {vdd} 266u {vdd} 266.0002u 0)
vsteerb steerb_src 0 pwl(0 {vdd} 10u {vdd} 10.0002u 0 266u 0 266.0002u {vdd})
rsteer steer_src steer 100
rsteerb steerb_src steerb 100

xsink sum vref iref iref steer steerb ibias vdda vssa sink

.control
set num_threads=1
tran 2n 290u 0 100n
meas tran qsum integ i(vsum) from=5u to=285u
let error_pct = (-qsum / (200p * 256u) - 1) * 100
echo "error_pct = $&error_pct"
.endc
.end
