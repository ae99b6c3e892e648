comparator input capacitance on OUT

.include cells/comparator.spice

.param vknee = 1.35
.param vin = 1.35
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Ibc vdd ibc 1u

Vkn knee_source 0 {vknee}
Rkn knee_source vkn 5k
Ckn vkn 0 50f

Vout out 0 dc {vin} ac 1

* latch holding, knee phase off
Vstb stb 0 0
Vaz az 0 0
Vkn_phase kn 0 0

Xdut out vkn stb kn az ken kflag 0 ibc vdd 0 comparator
Cken ken 0 60f
Ckflag kflag 0 50f

.control
foreach level 1.35 1.55
  if $level = 1.35
    set suffix = l
  else
    set suffix = h
  end
  alterparam vknee = $level
  foreach point 1 2 3 4
    if $point = 1
      let input = 0.4
      set place = far_low
    end
    if $point = 2
      let input = $level - 0.01
      set place = below
    end
    if $point = 3
      let input = $level + 0.01
      set place = above
    end
    if $point = 4
      let input = 2.6
      set place = far_high
    end
    set value = "$&input"
    alterparam vin = $value
    reset
    ac lin 1 100k 100k
    let cin_ff = -1e15 * imag(i(vout)) / (2 * pi * 100e3)
    echo "cin_ff_{$place}_$suffix = $&cin_ff"
    destroy all
  end
end
.endc

.end
