hemwin ladder tap error

* window ends through their 1 kohm sources
vrp vrps 0 0.88
rrp vrps vrp 1k
vrn vrns 0 0.72
rrn vrns vrn 1k

* enable after a power-down start
ven ens 0 pwl(0 0 0.5u 0 0.501u {vdd})
ren ens en 50

xladder vrp vrn en 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hemwin_ladder

.save v(t1) v(t16) v(t31) i(vrp) i(vrn)

.control
set num_threads=1
tran 1n 2.5u

* read the taps once settled
meas tran tap1 find v(t1) at=2.4u
meas tran tap16 find v(t16) at=2.4u
meas tran tap31 find v(t31) at=2.4u
meas tran i_on avg i(vrp) from=2u to=2.4u
meas tran i_off avg i(vrp) from=0.2u to=0.45u

* compare with 0.72 V plus 5 mV per tap
let tap1_err_mv = (tap1 - 0.725) * 1000
let tap16_err_mv = (tap16 - 0.8) * 1000
let tap31_err_mv = (tap31 - 0.875) * 1000
echo "ladder current $&i_on A enabled, $&i_off A in power-down"
echo "tap1_err_mv = $&tap1_err_mv"
echo "tap16_err_mv = $&tap16_err_mv"
echo "tap31_err_mv = $&tap31_err_mv"
.endc

.end
