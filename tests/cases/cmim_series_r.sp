10 pA through the kit cmim's 55 mohm top-plate resistor, on a 1.8 V node and near 0 V

* The drop across r1 is 0.55 pV, about 1250 steps of double precision on 1.8 V, so
* the current the solver sees through it moves in steps of about 7 fA (0.07 %).
* Near 0 V the same current is resolved to under 0.1 fA.
i1 0 a 10p
r1 a b 55m
c1 b 0 130f
i2 0 a0 10p
r2 a0 b0 55m
c2 b0 0 130f
.ic v(a)=1.8 v(b)=1.8 v(a0)=0 v(b0)=0

.control
set num_threads=1
save @r1[i] @r2[i]
tran 1u 1m 0 5u uic
let i_high = @r1[i]
let i_low = @r2[i]
meas tran high_min min i_high from=10u
meas tran high_max max i_high from=10u
meas tran low_min min i_low from=10u
meas tran low_max max i_low from=10u
.endc
.end
