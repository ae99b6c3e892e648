column step of the pixel reset with 1 V of swing, settled before SH opens
.include cells/atalum.spice
.include benches/lib/supplies.spice

* The channel holds the sampling state (AZ and SH closed), so that Cs loads the column into
* a held summing node as it does until SH opens. The photodiode steps from 1.25 V below VDD
* to VDD at 4.2 us, where the reset starts, which moves the column up by about 1 V; the step
* is ideal, so that the pixel's leakage and reset kick do not move the final value.
vrng rng 0 0
iibn vdd ibn 1u
vaz az 0 {vdd}
vsh sh 0 {vdd}
vtr tr 0 0
vstb stb 0 0
vkn kn 0 0
vsel sel 0 {vdd}
vrstb rstb 0 {vdd}
vpd pd 0 pwl(0 {vdd - 1.25} 4.2u {vdd - 1.25} 4.205u {vdd})
xdut pd col vout kflag rstb sel sh az tr stb kn rng vss ibn iba ibc vcm vref vknl vknh vdd vss atalum
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

.control
save v(col)
tran 5n 30u 0 20n
meas tran col_signal find v(col) at=4.15u
meas tran col_sampled find v(col) at=11.95u
meas tran col_final find v(col) at=30u
let swing = col_final - col_signal
let tolerance = 1e-4 * abs(swing)
* the last moment after the step that the column is more than 0.01 % of its swing away
* from where it ends; SH opens 7.8 us after the step
let settle = 0
let k = 0
let count = length(time)
while k < count
  if time[k] >= 4.2u
    if abs(v(col)[k] - col_final) > tolerance
      let settle = time[k] - 4.2u
    end
  end
  let k = k + 1
end
let settle_us = 1e6 * settle
let swing_v = swing
let error_uv = 1e6 * (col_final - col_sampled)
print swing_v settle_us error_uv
.endc
.end
