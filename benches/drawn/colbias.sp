column sink's current from the reset level down to the foot of the column swing
.include cells/colbias.spice

* the pixel's reset level, which its follower puts at VDD less 1.3 V at every corner
.param reset_level={vdd - 1.3}
.param foot_level=0.4
.csparam reset_level={reset_level}
.csparam foot_level={foot_level}

vvdd vdd 0 {vdd}
vvss vss 0 0
iibn vdd ibn 1u
vpwdn pwdn 0 0

* column from a pixel-like source of 20 kohm, so each level sits about 0.1 V below its
* drive: two levels either side of the reset level, then 25 mV steps across the foot
vcol col_drv 0 pwl(0 {reset_level + 0.15} 6u {reset_level + 0.15}
+ 6.02u {reset_level + 0.05} 12u {reset_level + 0.05} 12.02u 0.65 18u 0.65 18.02u 0.625
+ 24u 0.625 24.02u 0.6 30u 0.6 30.02u 0.575 36u 0.575 36.02u 0.55 42u 0.55 42.02u 0.525
+ 48u 0.525 48.02u 0.5 54u 0.5 54.02u 0.475 60u 0.475 60.02u 0.45 66u 0.45 66.02u 0.425
+ 72u 0.425 72.02u 0.4 78u 0.4)
rcol col_drv col_source 20k noisy=0
vsense col_source col 0

xdut col ibn pwdn vdd vss colbias
* the column line through the array and the core's Cs behind a closed SH
xwcol col vss cparasitic c=1p
xcs col vss cap_cmim w=23.1u l=23.1u

.control
save v(col) i(vsense)
shell rm -f steps.txt measures.txt
tran 10n 78u 0 50n

* each hold is read 1 us before its end and at its end, so that the post can check that it
* settled
foreach hold 1 2 3 4 5 6 7 8 9 10 11 12 13
  let late = $hold * 6u - 10n
  let early = late - 1u
  meas tran column find v(col) at=$&late
  meas tran current_early find i(vsense) at=$&early
  meas tran current_late find i(vsense) at=$&late
  echo "$&column $&current_early $&current_late" >> steps.txt
end
echo "reset_level $&reset_level" >> measures.txt
echo "foot_level $&foot_level" >> measures.txt
.endc
.end
