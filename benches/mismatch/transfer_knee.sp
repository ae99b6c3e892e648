transfer of the core just either side of the knee, for mismatch samples
.include cells/atalum.spice
.include benches/lib/column.spice
.include benches/lib/supplies.spice
.include benches/lib/phases.spice

.param range_h=1
.param knee_swing={0.25 + 0.15 * range_h}
.param point=0
.param swing={point == 0 ? 0 : point == 1 ? knee_swing - 0.003 : knee_swing + 0.003}
.param reset_level={vdd - 1.3}

vrng rng_drv 0 {range_h * vdd}
rrng rng_drv rng 200 noisy=0

vcol col_drv 0 pwl(0 {reset_level - swing} 4.2u {reset_level - swing} 4.22u {reset_level})
rcol col_drv col 20k noisy=0

xdut col inn vout kflag sh az tr stb kn rng vss vcm vref vknl vknh iba ibc vdd vss atalum_core
xcolumn col vss column
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

.control
save v(col) v(vout) v(vref) v(kflag)
shell rm -f measures.txt
foreach index 0 1 2
  alterparam point = $index
  reset
  tran 5n 19.85u
  meas tran col_signal find v(col) at=3.95u
  meas tran col_reset find v(col) at=11.95u
  meas tran vout_early find v(vout) at=12.5u
  meas tran vout_late find v(vout) at=19.8u
  meas tran vref_level find v(vref) at=12.5u
  meas tran flag find v(kflag) at=12.5u
  echo "col_signal $&col_signal" >> measures.txt
  echo "col_reset $&col_reset" >> measures.txt
  echo "vout_early $&vout_early" >> measures.txt
  echo "vout_late $&vout_late" >> measures.txt
  echo "vref_level $&vref_level" >> measures.txt
  echo "flag $&flag" >> measures.txt
end
.endc
.end
