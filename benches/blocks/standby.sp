channel in power-down: supply current and the level of every held node
.include cells/atalum.spice

* The channel runs with AZ and SH closed until 1 us, so that the operating point has no
* floating plate, and then powers down: PWDN rises, the array's bias generator stops (IBN,
* IBA and IBC step to zero) and every phase falls.
.param down=1u
.param edge=10n

* supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 1.0
vvref vref 0 2.35
vvknl vknl 0 1.35
vvknh vknh 0 1.55

* bias currents, drawn from the supply so that they count in its current
iibn vdd ibn pwl(0 1u {down} 1u {down + edge} 0)
iiba vdd iba pwl(0 1u {down} 1u {down + edge} 0)
iibc vdd ibc pwl(0 1u {down} 1u {down + edge} 0)

* power-down and phases
vpwdn pwdn 0 pwl(0 0 {down} 0 {down + edge} {vdd})
vaz az 0 pwl(0 {vdd} {down} {vdd} {down + edge} 0)
vsh sh 0 pwl(0 {vdd} {down} {vdd} {down + edge} 0)
vsel sel 0 pwl(0 {vdd} {down} {vdd} {down + edge} 0)
vrstb rstb 0 {vdd}
vtr tr 0 0
vstb stb 0 0
vkn kn 0 0
vrng rng 0 0

* photodiode junction in the dark, as in the channel bench
cpd pd vss 16f
xdut pd col vout kflag rstb sel sh az tr stb kn rng pwdn ibn iba ibc vcm vref vknl vknh vdd vss atalum
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f

.control
save i(vvdd) i(vvcm) i(vvref) i(vvknl) i(vvknh) v(vout) v(kflag) v(ibn) v(iba) v(ibc)
+ v(xdut.xcore.xcore.xamp.vcp) v(xdut.xcore.xcore.xamp.vcn) v(xdut.xcore.xcore.xamp.mg)
+ v(xdut.xcore.xcore.xcmp.pbias) v(xdut.xcore.xcore.xcmp.mirror)
+ v(xdut.xcore.xcore.xcmp.stage1) v(xdut.xcore.xcore.xcmp.stage2)
tran 10n 22u 0 50n

* supply current once every held node has settled
meas tran supply avg i(vvdd) from=20u to=22u
let current_ua = -1e6 * supply
echo "current_ua = $&current_ua"

* the references' sources, summed as magnitudes
meas tran vcm_source avg i(vvcm) from=20u to=22u
meas tran vref_source avg i(vvref) from=20u to=22u
meas tran vknl_source avg i(vvknl) from=20u to=22u
meas tran vknh_source avg i(vvknh) from=20u to=22u
let references_na = 1e9 * (abs(vcm_source) + abs(vref_source) + abs(vknl_source) + abs(vknh_source))
echo "references_na = $&references_na"

* held levels
meas tran iba_v find v(iba) at=22u
meas tran ibc_v find v(ibc) at=22u
meas tran ibn_v find v(ibn) at=22u
meas tran kflag_v find v(kflag) at=22u
meas tran vout_v find v(vout) at=22u
meas tran vcp_v find v(xdut.xcore.xcore.xamp.vcp) at=22u
meas tran vcn_v find v(xdut.xcore.xcore.xamp.vcn) at=22u
meas tran mg_v find v(xdut.xcore.xcore.xamp.mg) at=22u
meas tran pbias_v find v(xdut.xcore.xcore.xcmp.pbias) at=22u
meas tran mirror_v find v(xdut.xcore.xcore.xcmp.mirror) at=22u
meas tran stage1_v find v(xdut.xcore.xcore.xcmp.stage1) at=22u
meas tran stage2_v find v(xdut.xcore.xcore.xcmp.stage2) at=22u
.endc
.end
