supply current over one conversion of the whole channel
.include cells/atalum.spice
.include benches/lib/supplies.spice
.include benches/lib/phases.spice

vrng rng 0 0
iibn vdd ibn 1u
* photodiode junction in the dark, as in the channel bench
cpd pd vss 16f
xdut pd col vout kflag rstb sel sh az tr stb kn rng vss ibn iba ibc vcm vref vknl vknh vdd vss atalum
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

.control
save i(vvdd)
tran 5n 40.05u 0 50n
meas tran supply avg i(vvdd) from=20u to=40u
let current_ua = -1e6 * supply
echo "current_ua = $&current_ua"
.endc
.end
