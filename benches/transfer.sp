transfer of the core from a pixel-like column source
.include cells/atalum.spice
.include benches/lib/column.spice
.include benches/lib/supplies.spice
.include benches/lib/phases.spice

.param range_h=0
.param knee_swing={0.25 + 0.15 * range_h}
.param reset_level={vdd - 1.3}

* swings, one row each
.param swing0=0
.param swing1={knee_swing / 2}
.param swing2={knee_swing - 0.02}
.param swing3={knee_swing - 0.005}
.param swing4={knee_swing + 0.005}
.param swing5={knee_swing + 0.02}
.param swing6=0.6
.param swing7=1.0

* linear readout, KNEE low: zero, half and full scale of G1 alone (1.75 V at the output)
.param linear_start=160u
.param linear_swing={0.4375 * (1 + range_h)}
.param swing8=0
.param swing9={linear_swing / 2}
.param swing10={linear_swing}

vrng rng_drv 0 {range_h * vdd}
rrng rng_drv rng 200 noisy=0

* column: the row's signal level until the pixel reset, then the reset level through the
* follower's 1/gm; the next row's signal level follows the row boundary
vcol col_drv 0 pwl(0 {reset_level - swing0} 4.2u {reset_level - swing0} 4.22u {reset_level}
+ 20u {reset_level} 20.02u {reset_level - swing1} 24.2u {reset_level - swing1} 24.22u {reset_level}
+ 40u {reset_level} 40.02u {reset_level - swing2} 44.2u {reset_level - swing2} 44.22u {reset_level}
+ 60u {reset_level} 60.02u {reset_level - swing3} 64.2u {reset_level - swing3} 64.22u {reset_level}
+ 80u {reset_level} 80.02u {reset_level - swing4} 84.2u {reset_level - swing4} 84.22u {reset_level}
+ 100u {reset_level} 100.02u {reset_level - swing5} 104.2u {reset_level - swing5} 104.22u {reset_level}
+ 120u {reset_level} 120.02u {reset_level - swing6} 124.2u {reset_level - swing6} 124.22u {reset_level}
+ 140u {reset_level} 140.02u {reset_level - swing7} 144.2u {reset_level - swing7} 144.22u {reset_level}
+ 160u {reset_level} 160.02u {reset_level - swing8} 164.2u {reset_level - swing8} 164.22u {reset_level}
+ 180u {reset_level} 180.02u {reset_level - swing9} 184.2u {reset_level - swing9} 184.22u {reset_level}
+ 200u {reset_level} 200.02u {reset_level - swing10} 204.2u {reset_level - swing10} 204.22u {reset_level})
rcol col_drv col 20k noisy=0

xdut col inn vout kflag sh az tr stb kn rng vss vcm vref vknl vknh iba ibc vdd vss atalum_core
xcolumn col vss column
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

.control
save v(col) v(vout) v(vref) v(kflag)
shell rm -f measures.txt

* Every figure is read at a fixed time, between time points, so a largest step of 50 ns
* serves; the phase edges still set their own steps.
tran 5n 219.85u 0 50n

foreach row 0 1 2 3 4 5 6 7 8 9 10
  let start = $row * 20u
  let at_signal = start + 3.95u
  let at_reset = start + 11.95u
  let at_early = start + 12.5u
  let at_late = start + 19.8u
  meas tran col_signal find v(col) at=$&at_signal
  meas tran col_reset find v(col) at=$&at_reset
  meas tran vout_early find v(vout) at=$&at_early
  meas tran vout_late find v(vout) at=$&at_late
  meas tran vref_level find v(vref) at=$&at_early
  meas tran flag find v(kflag) at=$&at_early
  echo "col_signal $&col_signal" >> measures.txt
  echo "col_reset $&col_reset" >> measures.txt
  echo "vout_early $&vout_early" >> measures.txt
  echo "vout_late $&vout_late" >> measures.txt
  echo "vref_level $&vref_level" >> measures.txt
  echo "flag $&flag" >> measures.txt
end
.endc
.end
