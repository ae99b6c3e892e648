whole channel from the photodiode, one or two rows after a wake-up from power-down
.include cells/atalum.spice
.include benches/lib/supplies.spice

* the run sets sleep_until, row_count (one or two) and the photodiode's drop in volts
* for each row, first_drop and second_drop
.include benches/lib/sequencer.spice

.param range_h=0
vrange range_drv 0 {range_h * vddl}
vknee knee_drv 0 {vddl}

* the array's bias generator follows PWDN: each bias input's current is returned to VDD
* while PWDN is high
iibn vdd ibn 1u
gibnoff ibn vdd pwdn 0 {1u / vdd}
gibaoff iba vdd pwdn 0 {1u / vdd}
gibcoff ibc vdd pwdn 0 {1u / vdd}

* photodiode: junction capacitance and photocurrent. The kit's antenna diode is not used,
* because its soft breakdown term leaks about 0.5 nA at 3 V, a dark current thousands of
* times a pixel's that would move the reset level before it is sampled.
.param cpd=16f
.param exposure=7.6u
* the photocurrent is sized for the node's whole capacitance, the drawn pixel's 2.9 fF on
* PD (follower gate, reset drain and wiring, extracted) included
.param pd_total={cpd + 2.9f}
.csparam row_count={row_count}
cpd pd vss {cpd}

* light only in the exposure windows, 12.2 to 19.8 us into a row: the first row's light is
* taken during the wake, the second row's during the first row
iphoto pd vss pwl(0 0 {row_start - 7.8u} 0 {row_start - 7.79u} {pd_total * first_drop / exposure}
+ {row_start - 0.2u} {pd_total * first_drop / exposure} {row_start - 0.19u} 0
+ {row_start + 12.2u} 0 {row_start + 12.21u} {pd_total * second_drop / exposure}
+ {row_start + 19.8u} {pd_total * second_drop / exposure} {row_start + 19.81u} 0)

xdut pd col vout kflag rstb sel sh az tr stb kn rng pwdn ibn iba ibc vcm vref vknl vknh vdd vss atalum
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

* Every switch is open at the operating point, so the plates float. They start at their
* auto-zero levels, which the first row sets again before any sample is taken.
.ic v(xdut.inn)=1.0 v(xdut.xcore.xcore.csb)=0 v(xdut.xcore.xcore.cfa)=2.35 v(xdut.xcore.xcore.cfb)=2.35
+ v(xdut.xcore.xcore.kas)=1.0 v(xdut.xcore.xcore.kbs)=1.0 v(xdut.xcore.xcore.kao)=1.35 v(xdut.xcore.xcore.kbo)=1.35

.control
shell rm -f atalum_seq.vvp measures.txt
shell iverilog -g2012 -o atalum_seq.vvp $ROOT/logic/atalum_seq.sv
save v(col) v(vout) v(vref) v(kflag) v(pd)
let stop = row_start + row_count * 20u - 0.15u
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds XSPICE devices, which
* doubles the time points; xtrtol keeps the trtol of the other benches
set xtrtol=7
tran 5n $&stop 0 50n
let row = 0
while row lt row_count
  let start = row_start + row * 20u
  let at_signal = start + 3.95u
  let at_reset = start + 11.95u
  let at_early = start + 12.5u
  let at_late = start + 19.8u
  meas tran col_signal find v(col) at=$&at_signal
  meas tran col_reset find v(col) at=$&at_reset
  meas tran vout_early find v(vout) at=$&at_early
  meas tran vout_late find v(vout) at=$&at_late
  meas tran vref_level find v(vref) at=$&at_early
  meas tran flag find v(kflag) at=$&at_early
  echo "col_signal $&col_signal" >> measures.txt
  echo "col_reset $&col_reset" >> measures.txt
  echo "vout_early $&vout_early" >> measures.txt
  echo "vout_late $&vout_late" >> measures.txt
  echo "vref_level $&vref_level" >> measures.txt
  echo "flag $&flag" >> measures.txt
  let row = row + 1
end
.endc
.end
