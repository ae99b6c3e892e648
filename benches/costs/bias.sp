start-up of the column sink when its bias current returns
.include cells/colbias.spice

* IBN is held at zero current, as in power-down, and steps to 1 uA at 1 us; the column sits
* at a pixel's mid-range level
vdd vdd 0 {vdd}
iibn vdd ibn pwl(0 0 1u 0 1.01u 1u)
vcol col 0 {vdd - 1.8}
vsink col sink 0
xbias sink ibn 0 vdd 0 colbias

.control
tran 10n 60u 0 50n
meas tran final find i(vsink) at=59u
* the last moment that the sink's current is more than 1 % off its final value
let startup = 0
let k = 0
let count = length(time)
while k < count
  if abs(i(vsink)[k] - final) > 0.01 * abs(final)
    let startup = time[k] - 1u
  end
  let k = k + 1
end
let startup_us = 1e6 * startup
let sink_ua = 1e6 * final
print startup_us sink_ua
.endc
.end
