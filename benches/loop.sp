loop gain of the amplifier in each switch state
.include cells/atalum.spice
.include benches/lib/supplies.spice

* states: 0 auto-zero, then the transfer or knee phase with Cs on the column at the top (1)
* and near the bottom (2) of the output's segment, then the same with Cs floating, the hold
* after SH opens (3, 4)
.param range_h=0
.param knee=0

.param state=0
.param az_on={state == 0 ? 1 : 0}
.param sh_on={state <= 2 ? 1 : 0}
.param high={knee > 0.5 ? 1.30 + 0.2 * range_h : 2.35}
.param low={knee > 0.5 ? 0.6 + 0.65 * range_h : 1.45 + 0.1 * range_h}
.param target={state == 0 ? 1.0 : (state == 1 || state == 3) ? high : low}

vrng rng 0 {range_h * vdd}
vaz az 0 {az_on * vdd}
vsh sh 0 {sh_on * vdd}
vtr tr 0 {(1 - az_on) * vdd}
vstb stb 0 {(1 - az_on) * knee * vdd}
vkn kn 0 {(1 - az_on) * knee * vdd}

vcol col_drv 0 {vdd - 1.3}
rcol col_drv col 20k noisy=0

xdut col inn vout kflag sh az tr stb kn rng vcm vref vknl vknh iba ibc vdd vss atalum_core
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

* dc feedback that puts the output at 2 vcm - vbias. At 1 Gohm it is open at the crossover
* and carries 20 times the simulator's shunt current at the summing node.
rfeedback vout inn 1G noisy=0
rdcbias inn vbias 1G noisy=0
vbias vbias 0 {2.0 - target}

* the transient benches' tighter tolerance stops the operating point of the switched network
.options reltol=1e-4

.control
save v(inn) v(vcm) v(vout) v(kflag)
shell rm -f loop_*.txt states.txt
* each state starts its operating point afresh, because one carried over from the state
* before can settle on a clipped output near the bottom of the swing
foreach index 0 1 2 3 4
  alterparam state = $index
  reset
  op
  echo "state $index vout $&v(vout) inn $&v(inn) kflag $&v(kflag)" >> states.txt

  * closed-loop response to the non-inverting input; with the pair's common-mode gain
  * neglected, the summing node follows it by T / (1 + T)
  alter @vvcm[acmag] = 1
  ac dec 20 1k 1g
  let loop = v(inn) / (v(vcm) - v(inn))
  let magnitude = mag(loop)
  let phase = 180 / pi * cph(loop)
  wrdata loop_{$index}.txt magnitude phase
end
.endc
.end
