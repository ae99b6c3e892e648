pixel follower linearity: the column against the photodiode node over a slow discharge
.include cells/colbias.spice

* The follower's swing is the column's fall below its reset level before the follower's
* incremental gain drops 5 % below its value there. A gain that falls by f across the swing
* bends the photodiode-to-column transfer by about f/8 of the swing, so 5 % keeps that bend
* near 0.6 %, inside the channel's 1 % error budget.

vdd vdd 0 {vdd}
vss vss 0 0

* row lines from the row drivers, 5 ns edges behind 200 ohm; a 1.2 us hard reset
vsel sel_drv 0 pwl(0 0 0.1u 0 0.105u {vdd})
vrstb rstb_drv 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0 1.4u 0 1.405u {vdd})
rsel sel_drv sel 200
rrstb rstb_drv rstb 200

* photodiode: junction capacitance and a photocurrent from 2 us that takes the node down
* by about VDD in 60 us, well past the column sink's compliance at every corner. The sink
* holds the channel's 4 pF, and with a ramp of 20 us the column lagged so far at the ramp's
* start that the gain at the reset level read 0.741 in place of 0.812 at tt.
.param cpd=16f
cpd pd vss {cpd}
iphoto pd vss pwl(0 0 2u 0 2.01u {cpd * vdd / 60u})

* next stage: the column sink on 1 uA from the bias generator, and the column line's load
xdut pd col rstb sel vdd vss pixel
ibias vdd ibn 1u
vpwdn pwdn 0 0
xsink col ibn pwdn vdd vss colbias
xwire col vss cparasitic c=1p

.control
save v(pd) v(col)
shell rm -f measures.txt trace.txt
tran 10n 66u 0 10n
meas tran col_reset find v(col) at=1.95u
meas tran pd_reset find v(pd) at=1.95u
echo "ramp_start 2e-6" >> measures.txt
echo "col_reset $&col_reset" >> measures.txt
echo "pd_reset $&pd_reset" >> measures.txt
set wr_singlescale
wrdata trace.txt v(pd) v(col)
.endc
.end
