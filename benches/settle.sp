settling after a column step with the product phases around it
.include cells/atalum.spice
.include benches/lib/column.spice
.include benches/lib/supplies.spice

.param range_h=0
.param knee_swing={0.25 + 0.15 * range_h}
.param reset_level={vdd - 1.3}
.param below=0
.param step={below ? knee_swing - 0.005 : 1.0}

vrng rng_drv 0 {range_h * vdd}
rrng rng_drv rng 200 noisy=0

* product phases from AZ to KN, then TR and KN held for the final value; SH stays closed
* because its opening is a charge step that the transfer bench judges
vaz az_drv 0 pwl(0 {vdd} 4.0u {vdd} 4.005u 0)
vsh sh_drv 0 {vdd}
vtr tr_drv 0 pwl(0 0 4.1u 0 4.105u {vdd})
vstb stb_drv 0 pwl(0 0 6.4u 0 6.405u {vdd} 6.8u {vdd} 6.805u 0)
vkn kn_drv 0 pwl(0 0 7.0u 0 7.005u {vdd})
raz az_drv az 200 noisy=0
rsh sh_drv sh 200 noisy=0
rtr tr_drv tr 200 noisy=0
rstrobe stb_drv stb 200 noisy=0
rkn kn_drv kn 200 noisy=0

* the column makes its whole step when the pixel reset starts
vcol col_drv 0 pwl(0 {reset_level - step} 4.2u {reset_level - step} 4.22u {reset_level})
rcol col_drv col 20k noisy=0

xdut col inn vout kflag sh az tr stb kn rng vss vcm vref vknl vknh iba ibc vdd vss atalum_core
xcolumn col vss column
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

* the simulator's shunt on each of the thirteen nodes at the summing node would draw about
* 14 pA at 1e12 ohm, a drift of 70 uV/us on Cf that the 30 us hold would count as settling
.options rshunt=1e13

.control
save v(vout) v(kflag)
shell rm -f measures.txt trace_full.txt trace_below.txt

* full-scale step
tran 5n 39.25u 0 20n
meas tran final find v(vout) at=39.2u
echo "final_full $&final" >> measures.txt
wrdata trace_full.txt v(vout)

* step just below the knee
alterparam below = 1
reset
tran 5n 39.25u 0 20n
meas tran final find v(vout) at=39.2u
meas tran flag find v(kflag) at=9.2u
echo "final_below $&final" >> measures.txt
echo "flag_below $&flag" >> measures.txt
wrdata trace_below.txt v(vout)
.endc
.end
