knee trip point from a slow column ramp with the latch transparent
.include cells/atalum.spice
.include benches/lib/column.spice
.include benches/lib/supplies.spice

.param range_h=0
.param knee_swing={0.25 + 0.15 * range_h}
.param reset_level={vdd - 1.3}
.param signal_level={reset_level - knee_swing - 0.05}

vrng rng_drv 0 {range_h * vdd}
rrng rng_drv rng 200 noisy=0

* phases up to the decision; the latch follows the comparator through the ramp and KN stays off
vaz az_drv 0 pwl(0 {vdd} 4.0u {vdd} 4.005u 0)
vsh sh_drv 0 {vdd}
vtr tr_drv 0 pwl(0 0 4.1u 0 4.105u {vdd})
vstb stb_drv 0 pwl(0 0 5.0u 0 5.005u {vdd})
vkn kn_drv 0 0
raz az_drv az 200 noisy=0
rsh sh_drv sh 200 noisy=0
rtr tr_drv tr 200 noisy=0
rstrobe stb_drv stb 200 noisy=0
rkn kn_drv kn 200 noisy=0

* column: reset step to 20 mV short of the knee, then 5 mV/us across it
vcol col_drv 0 pwl(0 {signal_level} 4.2u {signal_level} 4.22u {signal_level + knee_swing - 0.02}
+ 5.0u {signal_level + knee_swing - 0.02} 13.0u {signal_level + knee_swing + 0.02})
rcol col_drv col 20k noisy=0

xdut col inn vout kflag sh az tr stb kn rng vss vcm vref vknl vknh iba ibc vdd vss atalum_core
xcolumn col vss column
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

.control
save v(col) v(vout) v(kflag) v(vknl) v(vknh)
shell rm -f measures.txt
* the run stops once KFLAG passes 2.5 V, well beyond the 1.5 V trip, because trip_time is
* read back with 7 digits and a stop at 1.5 V can leave it past the last point. A run whose
* KFLAG never rises goes on to 13 us and fails on its trip measure. ngspice logs the stop
* with "Too many iterations without convergence", which is not a failure.
stop when time > 5.05u when v(kflag) > 2.5
tran 5n 13.0u 0 50n
meas tran col_signal find v(col) at=3.95u
meas tran trip_time when v(kflag)=1.5 rise=1 from=5.05u
meas tran col_trip find v(col) at=trip_time
meas tran vout_trip find v(vout) at=trip_time
meas tran vknl_level find v(vknl) at=trip_time
meas tran vknh_level find v(vknh) at=trip_time
echo "col_signal $&col_signal" >> measures.txt
echo "col_trip $&col_trip" >> measures.txt
echo "vout_trip $&vout_trip" >> measures.txt
echo "vknl_level $&vknl_level" >> measures.txt
echo "vknh_level $&vknh_level" >> measures.txt
.endc
.end
