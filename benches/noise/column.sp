pixel, row select and column sink: the sampled column's noise, photodiode capacitance and follower gain
.include cells/atalum.spice
.include benches/lib/supplies.spice

* The channel sits in auto-zero with SH closed, as when the column is sampled. Range L:
* RNG moves only the feedback and knee units' plates, none of which the column sees in
* this phase (design notes, the column event and the range).
vrng rng 0 0
iibn vdd ibn 1u
vaz az 0 {vdd}
vsh sh 0 {vdd}
vtr tr 0 0
vstb stb 0 0
vkn kn 0 0
vsel sel 0 {vdd}
vrstb rstb 0 {vdd}
.options reltol=1e-4 itl1=1000

* the photodiode held mid-range through a noiseless 100 kohm. A weaker hold lets the
* pixel's own leakage noise at ff_hot into the band (372 uV at the column through 1 Gohm),
* which a floating photodiode would only integrate for one row.
cpd pd vss 16f
vpd pd_bias 0 {vdd - 0.6}
rpd pd_bias pd 100k noisy=0
ipd vss pd dc 0 ac 0
xchannel pd pcol pout pflag rstb sel sh az tr stb kn rng vss ibn iba ibc vcm vref vknl vknh vdd vss atalum
xpload pout vss cap_cmim w=36.5u l=36.5u

.control
save all
shell rm -f measures.txt column_spectrum.txt
op
echo "column_level $&v(pcol)" >> measures.txt
echo "column_pflag $&v(pflag)" >> measures.txt
echo "column_supply $&v(vdd)" >> measures.txt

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
