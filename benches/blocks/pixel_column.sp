pixel and column sink, dc transfer of the photodiode node to the column

.include cells/pixel.spice
.include cells/colbias.spice

vdd vdd 0 {vdd}
ibias vdd ibn 1u
vpd pd 0 {vdd}
vsel sel 0 {vdd}
vrstb rstb 0 {vdd}

xpixel pd col rstb sel vdd 0 pixel
vsink col sink 0
xcolbias sink ibn 0 vdd 0 colbias
xwire col 0 cparasitic c=1p

* photodiode leakage at the reset level
* the kit model's breakdown term sets it, so it does not scale with the diode size
vleak leak 0 {vdd}
xleak 0 leak dantenna w=5u l=5u

.control
op
let supply = v(vdd)
let pd_leak_pa = -i(vleak)*1e12
let sweeptop = supply + 0.05

* sweep 50 mV past vdd, because the reset switch leaves pd about 40 mV above it
dc vpd 0 $&sweeptop 5m
let isink = i(vsink)
let top = length(pd) - 11
let reset_v = col[top]
let iref = isink[top]
let isink_ua = iref*1e6

* sink compliance, where its current has fallen 1 % below the value at the reset level
let limit = 0.99*iref
meas dc pd_knee when isink=limit cross=last
let col_knee = 0
let k = 0
while k < top
  if pd[k] <= pd_knee
    let col_knee = col[k]
  end
  let k = k + 1
end
let swing_v = reset_v - col_knee

* follower gain
let gain = deriv(col)
let k = 0
let below = top - 10
let above = top + 10
let gain_reset = (col[above] - col[below])/(pd[above] - pd[below])
let col_mid = reset_v - 0.5
let col_full = reset_v - 1.0
let gain_mid = 0
let gain_full = 0
let pd_full = 0
let gain_min = 1
let gain_max = 0
while k < top
  if col[k] <= col_mid
    let gain_mid = gain[k]
  end
  if col[k] <= col_full
    let gain_full = gain[k]
    let pd_full = pd[k]
  end
  if col[k] >= col_full
    if gain[k] < gain_min
      let gain_min = gain[k]
    end
    if gain[k] > gain_max
      let gain_max = gain[k]
    end
  end
  let k = k + 1
end
let pd_drop_full = pd[top] - pd_full

echo "reset_v = $&reset_v"
echo "sink_ua = $&isink_ua"
echo "sink_vmin = $&col_knee"
echo "swing_v = $&swing_v"
echo "gain_reset = $&gain_reset"
echo "gain_mid = $&gain_mid"
echo "gain_full = $&gain_full"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "pd_drop_full = $&pd_drop_full"
echo "pd_leak_pa = $&op1.pd_leak_pa"
.endc
.end
