loop gain of the amplifier in each switch state
.include cells/atalum.spice
.include benches/lib/supplies.spice

.param range_h=0 knee=0
vrng rng 0 {range_h * vdd}
vknee knee_state 0 {knee}

* static phase levels, set for each state below
vaz az 0 0
vsh sh 0 0
vtr tr 0 0
vstb stb 0 0
vkn kn 0 0

vcol col_drv 0 {vdd - 1.3}
rcol col_drv col 20k noisy=0

xdut col inn vout kflag sh az tr stb kn rng vcm vref vknl vknh iba ibc vdd vss atalum_core
* the transient benches' tighter tolerance stops the operating point of the switched network
.options reltol=1e-4

xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

* dc feedback that puts the output at 2 vcm - vbias. At 1 Gohm it is open at the crossover
* and carries 20 times the simulator's shunt current at the summing node.
rfeedback vout inn 1G noisy=0
rdcbias inn vbias 1G noisy=0
vbias vbias 0 1.0


.control
save v(inn) v(vcm) v(vout) v(kflag) v(vdd) v(knee_state) v(rng)
shell rm -f loop_*.txt states.txt
op
set supply = "$&v(vdd)"
set knee_on = "$&v(knee_state)"
set range_on = "$&v(rng)"
alter @vvcm[acmag] = 1

* states: auto-zero, then the transfer or knee phase with Cs on the column at the top and
* near the bottom of the output's segment, then the same with Cs floating (the hold)
setplot const
let range = $range_on / $supply
let high = 2.35
let low = 1.45 + 0.1 * range
if $knee_on > 0.5
  let high = 1.30 + 0.2 * range
  let low = 0.6 + 0.65 * range
end
compose az_on values 1 0 0 0 0
compose sh_on values 1 1 1 0 0
compose target values 1.0 1.0 1.0 1.0 1.0
let target[1] = high
let target[2] = low
let target[3] = high
let target[4] = low

foreach state 0 1 2 3 4
  setplot const
  let level_az = az_on[$state] * $supply
  let level_sh = sh_on[$state] * $supply
  let level_tr = (1 - az_on[$state]) * $supply
  let level_kn = (1 - az_on[$state]) * $knee_on * $supply
  let level_bias = 2.0 - target[$state]
  alter vaz dc = $&level_az
  alter vsh dc = $&level_sh
  alter vtr dc = $&level_tr
  alter vkn dc = $&level_kn
  alter vstb dc = $&level_kn
  alter vbias dc = $&level_bias

  * closed-loop response to the non-inverting input; with the pair's common-mode gain
  * neglected, the summing node follows it by T / (1 + T)
  ac dec 20 1k 1g
  let loop = v(inn) / (v(vcm) - v(inn))
  let magnitude = mag(loop)
  let phase = 180 / pi * cph(loop)
  wrdata loop_{$state}.txt magnitude phase
  op
  echo "state $state vout $&v(vout) inn $&v(inn) kflag $&v(kflag)" >> states.txt
end
.endc
.end
