supply current of the channel as its bias returns after power-down
.include cells/atalum.spice
.include benches/lib/supplies.spice

* The channel is held in power-down, with the array's bias off, until PWDN falls at 2 us. It
* then sits in auto-zero with SH closed, as when a row starts, and the column sink and the
* pixel carry the reset level.
vrng rng 0 0
vaz az 0 {vdd}
vsh sh 0 {vdd}
vtr tr 0 0
vstb stb 0 0
vkn kn 0 0
vsel sel 0 {vdd}
vrstb rstb 0 {vdd}
vpwdn pwdn 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
iibn vdd ibn 1u
gibnoff ibn vdd pwdn 0 {1u / vdd}
gibaoff iba vdd pwdn 0 {1u / vdd}
gibcoff ibc vdd pwdn 0 {1u / vdd}
vpd pd 0 {vdd}
xdut pd col vout kflag rstb sel sh az tr stb kn rng pwdn ibn iba ibc vcm vref vknl vknh vdd vss atalum
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

.control
save i(vvdd) v(vout)
tran 10n 80u 0 50n
meas tran final find i(vvdd) at=80u
* the last moment after PWDN falls that the supply current is more than 1 % off its final value
let wake = 0
let k = 0
let count = length(time)
while k < count
  if time[k] > 2u
    if abs(i(vvdd)[k] - final) > 0.01 * abs(final)
      let wake = time[k] - 2u
    end
  end
  let k = k + 1
end
let wake_us = 1e6 * wake
let supply_ua = -1e6 * final
print wake_us supply_ua
.endc
.end
