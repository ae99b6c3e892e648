loop gain of the amplifier in each switch state, by double injection at its output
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
.param low={knee > 0.5 ? 0.6 + 0.65 * range_h : 1.45 + 0.2 * range_h}
.param target={state == 0 ? 1.0 : (state == 1 || state == 3) ? high : low}

vrng rng 0 {range_h * vdd}
vaz az 0 {az_on * vdd}
vsh sh 0 {sh_on * vdd}
vtr tr 0 {(1 - az_on) * vdd}
* STB is high outside auto-zero, so that the latch follows the comparator: with STB low it
* has two stable states at the operating point and comes up in either. Every state without
* the knee sits 0.1 V or more above the knee level, and every knee state below it.
vstb stb 0 {(1 - az_on) * vdd}
vkn kn 0 {(1 - az_on) * knee * vdd}

vcol col_drv 0 {vdd - 1.3}
rcol col_drv col 20k noisy=0

* the core alone, so that the amplifier's output pin can be broken from VOUT
xdut col inn vout aout kflag sh az tr stb kn rng vss vcm vref vknl vknh iba ibc vdd vss sccore
xwcol col vss cparasitic c=1p
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

* injection between the amplifier and the rest of the loop
vinject vout aout dc 0 ac 0
iinject 0 vout dc 0 ac 0

* dc feedback that puts the output at 2 vcm - vbias. The resistors are 10 Mohm at the
* operating point, so that it is well conditioned, and 1 Gohm in the AC runs, where they are
* open at the crossover.
rfeedback vout inn 10meg ac=1G noisy=0
rdcbias inn vbias 10meg ac=1G noisy=0
vbias vbias 0 {2.0 - target}

* The operating point of the knee states in range H at ss_cold failed at reltol=1e-4, with
* every stepping method, on the schematic and the extracted core alike, and again at 1e-3
* once the core took its power-down holds, even with 1,000 iterations before gmin stepping.
* At 1e-2 every state lands within 4 mV of its level (the bench allows 20 mV), and the AC
* runs are linear.
.options reltol=1e-2

.control
save v(inn) v(vout) v(aout) v(kflag) i(vinject)
shell rm -f loop_*.txt states.txt
* each state starts its operating point afresh, because one carried over from the state
* before can settle on a clipped output near the bottom of the swing
foreach index 0 1 2 3 4
  alterparam state = $index
  reset
  op
  let target = 2.0 - @vbias[dc]
  echo "state $index target $&target vout $&v(vout) inn $&v(inn) kflag $&v(kflag)" >> states.txt

  * series voltage injection
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 20 1k 1g
  let tv = -v(aout) / v(vout)
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata loop_v_{$index}.txt tv_re tv_im

  * shunt current injection; the amplifier's share flows from aout to vout
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 1k 1g
  let ti = i(vinject) / (1 - i(vinject))
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop_i_{$index}.txt ti_re ti_im
  alter @iinject[acmag] = 0
end
.endc
.end
