comparator decision, clear and knee gate over two conversions

.include cells/comparator.spice

.param vknee = 1.35
.param step = 5n
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Ibc vdd ibc 1u

* knee reference through the range mux
Vkn knee_source 0 {vknee}
Rkn knee_source vkn 5k
Ckn vkn 0 50f

* first row ends 1 mV below the knee from the top of the swing, the second 1 mV above from the bottom
Vout out_source 0 pwl(0 2.6 4.2u 2.6 {4.2u+step} {vknee-1m} 20.05u {vknee-1m} {20.05u+step} 0.4
+ 24.2u 0.4 {24.2u+step} {vknee+1m})
Rout out_source out 20k
Cout out 0 2p

* phases of two rows from the level shifters
Vaz az_source 0 pulse(0 {vdd} 0.1u {step} {step} {3.9u-step} 20u)
Raz az_source az 2k
Vstb stb_source 0 pulse(0 {vdd} 6.4u {step} {step} {0.4u-step} 20u)
Rstb stb_source stb 2k
Vkn_phase kn_source 0 pulse(0 {vdd} 7.0u {step} {step} {12.9u-step} 20u)
Rkn_phase kn_source kn 2k

Xdut out vkn stb kn az ken kflag 0 ibc vdd 0 comparator
Cken ken 0 60f
Ckflag kflag 0 50f

.control
save v(out) v(vkn) v(kflag) v(ken) v(xdut.below) i(vdd)
foreach level 1.35 1.55
  alterparam vknee = $level
  reset
  * Keep the step at 1 ns or below. With longer steps ngspice flipped the held latch
  * as the slicer switched, with STB low.
  tran 5n 40u 0 1n

  * levels at the checkpoints, as fractions of the supply
  meas tran vdd_now find v(vdd) at=1u
  meas tran held_clear find v(kflag) at=6.35u
  meas tran below_flag find v(kflag) at=19.5u
  meas tran ken_early find v(ken) at=6.95u
  meas tran ken_on find v(ken) at=19.5u
  meas tran ken_late find v(ken) at=19.99u
  meas tran az_clear find v(kflag) at=23.9u
  meas tran above_flag find v(kflag) at=39.5u
  meas tran above_ken find v(ken) at=39.5u
  let high = 0.9 * vdd_now
  let low = 0.1 * vdd_now
  let pass_hold = held_clear lt low
  let pass_below = below_flag gt high
  let pass_gate = (ken_early lt low) and (ken_on gt high) and (ken_late lt low)
  let pass_clear = az_clear lt low
  let pass_above = (above_flag lt low) and (above_ken lt low)

  * disturbance on OUT and VKN from the strobe to the end of the knee phase
  meas tran out_max max v(out) from=6.3u to=20u
  meas tran out_min min v(out) from=6.3u to=20u
  meas tran kn_max max v(vkn) from=6.3u to=20u
  meas tran kn_min min v(vkn) from=6.3u to=20u
  let kick_out_uv = 1e6 * (out_max - out_min)
  let kick_vkn_uv = 1e6 * (kn_max - kn_min)

  * decision time after the OUT step
  let half = vdd_now / 2
  meas tran below_at when v(xdut.below)=$&half rise=1
  meas tran above_at when v(xdut.below)=$&half fall=1
  let decide_below_us = 1e6 * (below_at - 4.2u)
  let decide_above_us = 1e6 * (above_at - 24.2u)

  * supply current, bias input excluded
  meas tran idd avg i(vdd) from=0 to=40u
  let idd_ua = -1e6 * idd

  if $level = 1.35
    set suffix = l
  else
    set suffix = h
  end
  echo "pass_hold_$suffix = $&pass_hold"
  echo "pass_below_$suffix = $&pass_below"
  echo "pass_gate_$suffix = $&pass_gate"
  echo "pass_clear_$suffix = $&pass_clear"
  echo "pass_above_$suffix = $&pass_above"
  echo "decide_below_us_$suffix = $&decide_below_us"
  echo "decide_above_us_$suffix = $&decide_above_us"
  echo "kick_out_uv_$suffix = $&kick_out_uv"
  echo "kick_vkn_uv_$suffix = $&kick_vkn_uv"
  echo "idd_ua_$suffix = $&idd_ua"
end
.endc

.end
