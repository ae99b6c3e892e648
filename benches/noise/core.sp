core on a noiseless column: the charge that auto-zero freezes, the transfer phase's noise, and the gains
.include cells/atalum.spice
.include benches/lib/column.spice
.include benches/lib/supplies.spice

* The noise bench runs this deck on a copy of the cells' netlist whose auto-zero switch
* carries a charge probe (a 0 V source at its summing-node terminal and a noiseless copy of
* its current into 1 pF), at the extracted core's path xdut.xcore.az_charge; the bench moves
* the path where the switch sits deeper in the schematic.
.param range_h=0
vrng rng 0 {range_h * vdd}

* static phases: the core starts in auto-zero, the column held through SH
vaz az 0 {vdd}
vsh sh 0 {vdd}
vtr tr 0 0
vstb stb 0 0
vkn kn 0 0

vcol col_drv 0 dc {vdd - 1.3} ac 0
rcol col_drv col 20k noisy=0
xdut col inn vout kflag sh az tr stb kn rng vss vcm vref vknl vknh iba ibc vdd vss atalum_core
xcolumn col vss column
* charge put on the summing node in the transfer phase, for its gain to the output
iinj 0 inn dc 0 ac 0
* the transient benches' tighter tolerance stops the operating point of the switched network,
* and 100 iterations before gmin stepping left the transfer phase's point unsolved at ff_hot
.options reltol=1e-4 itl1=1000

xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f
rfeedback vout inn 10G noisy=0
rdcbias inn vbias 10G noisy=0
vbias vbias 0 -0.35

.control
save all
shell rm -f measures.txt
op
set supply = "$&v(vdd)"
echo "supply_level $&v(vdd)" >> measures.txt
echo "vcm_level $&v(vcm)" >> measures.txt
echo "az_inn_level $&v(inn)" >> measures.txt
echo "az_probe_level $&v(xdut.xcore.az_probe1)" >> measures.txt

* auto-zero: the loop's gain from VCM to the summing node, and the probe's output over the
* node's voltage, which is the node's capacitance over the probe's 1 pF
alter @vvcm[acmag] = 1
ac lin 1 10k 10k
let az_gain = mag(v(inn) / v(vcm))
echo "az_gain $&az_gain" >> measures.txt
let probe_gain = mag(v(xdut.xcore.az_charge) / v(inn))
echo "probe_gain $&probe_gain" >> measures.txt
let gain_frequency = real(frequency)
echo "gain_frequency $&gain_frequency" >> measures.txt

* the charge that the switch lets onto the node, over 1 pF, to 10 GHz
noise v(xdut.xcore.az_charge) vvcm dec 20 1k 10g
echo "az_charge_v $&onoise_total" >> measures.txt
setplot previous

* transfer phase: output noise that the next stage samples, and the core's gains
* With AZ and STB low the decision latch has two stable states, and the operating point,
* reached by gmin stepping, picks either whatever its nodesets say. STB is held high here,
* so that the latch follows the comparator (cleared, with VOUT above the knee level); KN is
* low, so the latch moves no charge. The post checks the state.
alter vaz dc = 0
alter vtr dc = $supply
alter vstb dc = $supply
op
echo "transfer_kflag $&v(kflag)" >> measures.txt
echo "transfer_inn_level $&v(inn)" >> measures.txt
noise v(vout) vvcm dec 20 1k 1g
echo "transfer_v $&onoise_total" >> measures.txt
setplot previous
let transfer_gain = onoise_spectrum[20] / inoise_spectrum[20]
echo "transfer_gain $&transfer_gain" >> measures.txt
let transfer_frequency = real(frequency[20])
echo "transfer_frequency $&transfer_frequency" >> measures.txt
ac lin 1 10k 10k
let noise_gain = mag(v(vout) / v(vcm))
echo "noise_gain $&noise_gain" >> measures.txt
alter @vvcm[acmag] = 0
alter @vcol[acmag] = 1
ac lin 1 10k 10k
let signal_gain = mag(v(vout) / v(col))
echo "signal_gain $&signal_gain" >> measures.txt
alter @vcol[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 10k 10k
let charge_gain = 2 * pi * 10k * mag(v(vout))
echo "charge_gain $&charge_gain" >> measures.txt
.endc
.end
