pixel reset and column settling, two pixels on one column

.include cells/pixel.spice
.include cells/colbias.spice

.param iph=30n

.subckt driver in out vdd vss
xn1 mid in vss vss sg13_hv_nmos w=0.6u l=0.45u
xp1 mid in vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xn2 out mid vss vss sg13_hv_nmos w=0.6u l=0.45u
xp2 out mid vdd vdd sg13_hv_pmos w=1.5u l=0.4u
.ends driver

vdd vdd 0 {vdd}
ibias vdd ibn 1u
vamp amp 0 1.0

* phases, previous row until 1 us, then this row
vselprev selprevin 0 pwl(0 {vdd} 0.995u {vdd} 1u 0)
vrstbprev rstbprevin 0 pwl(0 0 0.2u 0 0.205u {vdd})
vsel selin 0 pwl(0 0 1.005u 0 1.01u {vdd})
vrstb rstbin 0 pwl(0 0 0.2u 0 0.205u {vdd} 5.2u {vdd} 5.205u 0 5.4u 0 5.405u {vdd})
vsh shin 0 pwl(0 0 0.1u 0 0.105u {vdd} 0.9u {vdd} 0.905u 0 1.1u 0 1.105u {vdd})
vshb shbin 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 0.9u 0 0.905u {vdd} 1.1u {vdd} 1.105u 0)
xdselprev selprevin selprev vdd 0 driver
xdrstbprev rstbprevin rstbprev vdd 0 driver
xdsel selin sel vdd 0 driver
xdrstb rstbin rstb vdd 0 driver
xdsh shin sh vdd 0 driver
xdshb shbin shb vdd 0 driver

* photodiodes, this row exposed once after its first reset
xpdprev 0 pdprev dantenna w=5u l=5u
xpd 0 pd dantenna w=5u l=5u
iph pd 0 pulse(0 {iph} 0.3u 5n 5n 0.6u 1)

* pixels and column
xprevious pdprev col rstbprev selprev vdd 0 pixel
xpixel pd col rstb sel vpixel 0 pixel
vpixel vdd vpixel 0
vsink col sink 0
vbiassupply vdd vbias 0
xcolbias sink ibn 0 vbias 0 colbias
xwire col 0 cparasitic c=1p

* unloaded replica driven by a copy of pd, the reference for settling
epd pdcopy 0 pd 0 1
xreplica pdcopy colcopy vdd sel vdd 0 pixel
ibiascopy vdd ibncopy 1u
xcolbiascopy colcopy ibncopy 0 vdd 0 colbias

* sampling switch and Cs towards the amplifier input
xshn col sh csb 0 sg13_hv_nmos w=0.6u l=0.45u
xshp col shb csb vdd sg13_hv_pmos w=1.2u l=0.4u
xcs amp csb cap_cmim w=23.1u l=23.1u

.options method=gear reltol=1e-4

.control
save v(vdd) v(col) v(colcopy) v(pd) i(vsink) i(vpixel) i(vbiassupply)
set current = 30e-9

* trim the exposure to 1 V of column swing
let pass = 0
while pass < 3
  set used = "$current"
  alterparam iph = $current
  reset
  tran 2n 9u
  meas tran signal find v(col) at=5.0u
  meas tran level find v(col) at=9.0u
  let swing = level - signal
  let scaled = $current*1.0/swing
  set current = "$&scaled"
  let pass = pass + 1
end

* photodiode
meas tran pdstart find v(pd) at=0.29u
meas tran pdend find v(pd) at=0.95u
let exposure = (pdstart - pdend)
let cpd_ff = $used*0.6e-6/exposure*1e15
meas tran pdtop find v(pd) at=5.39u
meas tran pdkick find v(pd) at=5.45u
meas tran supply find v(vdd) at=5.39u
let target = pdtop - 1m
meas tran reached when v(pd)=target cross=1 from=5.2u
let pd_reset_ns = (reached - 5.2e-6)*1e9
let pd_error_mv = (supply - pdtop)*1e3
meas tran pdhold find v(pd) at=9.0u
let pd_kick_mv = (pdkick - pdtop)*1e3

* column settling to 1 mV
* the kit diode leaks up to 2 nA, so pd drifts and the column is compared with its unloaded replica
let lag = v(col) - v(colcopy)
meas tran fallfinal find lag at=5.0u
let fallerror = abs(lag - fallfinal)
meas tran fallend when fallerror=1m cross=last from=1.0u to=5.0u
let fall_settle_us = (fallend - 1.005e-6)*1e6
meas tran risefinal find lag at=9.0u
let riseerror = abs(lag - risefinal)
meas tran riseend when riseerror=1m cross=last from=5.4u to=9.0u
let rise_settle_us = (riseend - 5.4e-6)*1e6
let swing_v = swing
let pd_droop_mv_per_us = (pdkick - pdhold)*1e3/3.55

* supply over this row
meas tran sinkmean avg i(vsink) from=1.0u to=9.0u
meas tran pixelmean avg i(vpixel) from=1.0u to=9.0u
meas tran biasmean avg i(vbiassupply) from=1.0u to=9.0u
let sink_ua = sinkmean*1e6
let column_supply_ua = (pixelmean + biasmean)*1e6
let colbias_vdd_ua = biasmean*1e6

echo "swing_v = $&swing_v"
echo "cpd_ff = $&cpd_ff"
echo "pd_reset_ns = $&pd_reset_ns"
echo "pd_error_mv = $&pd_error_mv"
echo "pd_kick_mv = $&pd_kick_mv"
echo "pd_droop_mv_per_us = $&pd_droop_mv_per_us"
echo "fall_settle_us = $&fall_settle_us"
echo "rise_settle_us = $&rise_settle_us"
echo "sink_ua = $&sink_ua"
echo "colbias_vdd_ua = $&colbias_vdd_ua"
echo "column_supply_ua = $&column_supply_ua"
.endc
.end
