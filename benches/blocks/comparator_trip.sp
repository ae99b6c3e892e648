comparator trip point by slow ramps of OUT across VKN

.include cells/comparator.spice

.param vknee = 1.35
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Ibc vdd ibc 1u

* knee reference through the range mux
Vkn knee_source 0 {vknee}
Rkn knee_source vkn 5k
Ckn vkn 0 50f

* amplifier output, 10 mV either side of the knee at 0.2 mV/us, wide enough for mismatch samples
Vout out_source 0 pwl(0 {vknee-10m} 2u {vknee-10m} 102u {vknee+10m} 104u {vknee+10m} 204u {vknee-10m})
Rout out_source out 20k
Cout out 0 2p

* latch transparent, never cleared
Vstb stb_source 0 {vdd}
Rstb stb_source stb 2k
Vaz az_source 0 0
Raz az_source az 2k
Vkn_phase kn_source 0 {vdd}
Rkn_phase kn_source kn 2k

Xdut out vkn stb kn az ken kflag 0 ibc vdd 0 comparator
Cken ken 0 60f
Ckflag kflag 0 50f

.control
save v(out) v(kflag) v(half)
foreach level 1.35 1.55
  alterparam vknee = $level
  reset
  * a 10 ns step limit, because the default of 4 us stepped across the latch's flip at
  * 53 us and stopped with timestep too small (50 ns still stopped at ff_hot)
  tran 20n 204u 0 10n
  meas tran trip_up find v(out) when v(kflag)=v(half) fall=1
  meas tran trip_down find v(out) when v(kflag)=v(half) rise=1
  let offset_mv = 1000 * ((trip_up + trip_down) / 2 - $level)
  let hysteresis_mv = 1000 * (trip_up - trip_down)
  if $level = 1.35
    set suffix = l
  else
    set suffix = h
  end
  echo "trip_up_$suffix = $&trip_up"
  echo "trip_down_$suffix = $&trip_down"
  echo "trip_offset_mv_$suffix = $&offset_mv"
  echo "hysteresis_mv_$suffix = $&hysteresis_mv"
end
.endc

.end
