current in power-down, after the bias has decayed
.include cells/atalum.spice
.include benches/lib/supplies.spice
.param sleep_until=1
.include benches/lib/sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The channel starts biased at the operating point. The sequencer raises PWDN in reset, and
* with SLEEP high it keeps it high, so no row starts.
vrange range_drv 0 0
vknee knee_drv 0 {vddl}

* the array's bias generator follows PWDN: each bias input's current is returned to VDD
* while PWDN is high
iibn vdd ibn 1u
gibnoff ibn vdd pwdn 0 {1u / vdd}
gibaoff iba vdd pwdn 0 {1u / vdd}
gibcoff ibc vdd pwdn 0 {1u / vdd}

cpd pd vss 16f
xdut pd col vout kflag rstb sel sh az tr stb kn rng pwdn ibn iba ibc vcm vref vknl vknh vdd vss atalum
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

* Every switch is open at the operating point, so the plates start at their auto-zero levels
.ic v(xdut.inn)=1.0 v(xdut.xcore.xcore.csb)=0 v(xdut.xcore.xcore.cfa)=2.35 v(xdut.xcore.xcore.cfb)=2.35
+ v(xdut.xcore.xcore.kas)=1.0 v(xdut.xcore.xcore.kbs)=1.0 v(xdut.xcore.xcore.kao)=1.35 v(xdut.xcore.xcore.kbo)=1.35

.control
shell rm -f atalum_seq.vvp measures.txt
shell iverilog -g2012 -o atalum_seq.vvp $ROOT/logic/atalum_seq.sv
save v(pwdn) v(kflag) v(vdd) i(vvdd) i(vvddl)
set xtrtol=7
tran 10n 12u 0 100n

* mean current from both supplies over the last 6 us, 6 us into power-down
meas tran vdd_current avg i(vvdd) from=6u to=12u
meas tran vddl_current avg i(vvddl) from=6u to=12u
meas tran pwdn_level find v(pwdn) at=12u
meas tran kflag_level find v(kflag) at=12u
echo "vdd_current $&vdd_current" >> measures.txt
echo "vddl_current $&vddl_current" >> measures.txt
echo "pwdn_level $&pwdn_level" >> measures.txt
echo "kflag_level $&kflag_level" >> measures.txt
meas tran supply_level find v(vdd) at=12u
echo "supply_level $&supply_level" >> measures.txt
.endc
.end
