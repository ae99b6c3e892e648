readout noise estimate from .noise in each sampling state
.include cells/atalum.spice
.include benches/lib/supplies.spice

.param range_h=0
vrng rng 0 {range_h * vdd}
iibn vdd ibn 1u

* static phases: the core starts in auto-zero, the pixel's column is read with SH closed
vaz az 0 {vdd}
vsh sh 0 {vdd}
vtr tr 0 0
vstb stb 0 0
vkn kn 0 0
vsel sel 0 {vdd}
vrstb rstb 0 {vdd}

* core on a noiseless column source
vcol col_drv 0 dc {vdd - 1.3} ac 0
rcol col_drv col 20k noisy=0
xcore col inn vout kflag sh az tr stb kn rng vcm vref vknl vknh iba ibc vdd vss atalum_core
* the transient benches' tighter tolerance stops the operating point of the switched network
.options reltol=1e-4

xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f
rfeedback vout inn 10G noisy=0
rdcbias inn vbias 10G noisy=0
vbias vbias 0 -0.35

* whole channel, the photodiode held mid-range through a noiseless 100 kohm. A weaker hold
* lets the pixel's own leakage noise at ff_hot into the band (372 uV at the column through
* 1 Gohm), which a floating photodiode would only integrate for one row.
cpd pd vss 16f
vpd pd_bias 0 {vdd - 0.6}
rpd pd_bias pd 100k noisy=0
ipd vss pd dc 0 ac 0
xchannel pd pcol pout pflag rstb sel sh vdd vss vss vss rng ibn iba ibc vcm vref vknl vknh vdd vss atalum
xpload pout vss cap_cmim w=36.5u l=36.5u

.control
save all
shell rm -f measures.txt column_spectrum.txt
op
set supply = "$&v(vdd)"

* auto-zero: noise left on the summing node when AZ opens
alter @vvcm[acmag] = 1
noise v(inn) vvcm dec 20 1k 1g
echo "az_v $&onoise_total" >> measures.txt
setplot previous
let az_gain = onoise_spectrum[20] / inoise_spectrum[20]
echo "az_gain $&az_gain" >> measures.txt
let gain_frequency = real(frequency[20])
echo "gain_frequency $&gain_frequency" >> measures.txt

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
echo "transfer_pflag $&v(pflag)" >> measures.txt
echo "supply_level $&v(vdd)" >> measures.txt
alter @vvcm[acmag] = 1
noise v(vout) vvcm dec 20 1k 1g
echo "transfer_v $&onoise_total" >> measures.txt
setplot previous
let transfer_gain = onoise_spectrum[20] / inoise_spectrum[20]
echo "transfer_gain $&transfer_gain" >> measures.txt
ac lin 1 10k 10k
let noise_gain = mag(v(vout) / v(vcm))
echo "noise_gain $&noise_gain" >> measures.txt
alter @vvcm[acmag] = 0
alter @vcol[acmag] = 1
ac lin 1 10k 10k
let signal_gain = mag(v(vout) / v(col))
echo "signal_gain $&signal_gain" >> measures.txt
alter @vcol[acmag] = 0

* pixel, row select and column sink on the sampled column; their spectrum is weighted by
* the double sampling in the post, so it starts well below 1 / (8 us)
alter @vvcm[acmag] = 1
noise v(pcol) vvcm dec 20 10 1g
echo "column_single_v $&onoise_total" >> measures.txt
setplot previous
wrdata column_spectrum.txt onoise_spectrum

* photodiode capacitance and follower gain
alter @vvcm[acmag] = 0
alter @ipd[acmag] = 1
ac lin 1 10k 10k
let pd_capacitance = imag(1 / v(pd)) / (2 * pi * 10k)
let follower_gain = mag(v(pcol) / v(pd))
echo "pd_capacitance $&pd_capacitance" >> measures.txt
echo "follower_gain $&follower_gain" >> measures.txt
.endc
.end
