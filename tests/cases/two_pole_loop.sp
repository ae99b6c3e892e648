two-pole loop of bench elements, broken at the output as the loop bench breaks the amplifier
.param sign=1

* first stage, pole at 1.59 kHz
g1 n1 0 vout 0 10u
r1 n1 0 1meg
c1 n1 0 100p

* second stage with its own output impedance, then the load that the loop feeds back from
g2 0 aout n1 0 {sign * 10u}
r2 aout 0 1meg
c2 aout 0 1p
rload vout 0 1meg

vinject vout aout dc 0 ac 0
iinject 0 vout dc 0 ac 0

.control
shell rm -f loop_v_0.txt loop_i_0.txt
op
alter @vinject[acmag] = 1
ac dec 20 100 100meg
let tv = -v(aout) / v(vout)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_v_0.txt tv_re tv_im
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 100 100meg
let ti = i(vinject) / (1 - i(vinject))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_i_0.txt ti_re ti_im
quit
.endc
.end
