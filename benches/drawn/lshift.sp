level shifter delay, driven by a kit inverter on VDDL, each output loaded by switch gates
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
vchannel channel 0 1.0

* the sequencer's bridge gives 2 ns edges, and a kit inverter restores them, as in the channel
vdrive drive 0 pwl(0 {vddl} 20n {vddl} 22n 0 70n 0 72n {vddl})
xinv in drive vddl vss sg13g2_inv_1
xdut in out outb vddl vdd vss lshift

* Each output drives a phase's complement inverter, NMOS switch gates at the column level
* and 20 fF of wire, 48 fF in all at tt (the charge that OUT draws on its rise over 3.3 V).
xoutn outc out vss vss sg13_hv_nmos w=0.6u l=0.45u
xoutp outc out vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xoutsw channel out channel vss sg13_hv_nmos w=14u l=0.45u
xoutwire out vss cparasitic c=20f
xoutbn outbc outb vss vss sg13_hv_nmos w=0.6u l=0.45u
xoutbp outbc outb vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xoutbsw channel outb channel vss sg13_hv_nmos w=14u l=0.45u
xoutbwire outb vss cparasitic c=20f

.control
shell rm -f edges.txt
save v(vdd) v(vddl) v(in) v(out) v(outb)
tran 20p 120n
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(vddl) v(vdd) v(in) v(out) v(outb)
.endc
.end
