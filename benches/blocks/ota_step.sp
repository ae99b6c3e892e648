ota switched-capacitor step and clip recovery, range L

.include cells/ota.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbias vddb 0 {vdd}
iba vddb iba 1u
vcm vcm 0 1.0
vref vref 0 2.35
vkn vkn 0 1.35

* phases
* auto-zero is cut to 0.9 us and the column steps 1.9 us after TR, so the
* output starts from rest at VREF
vaz az 0 pwl(0 0 100n 0 105n {vdd} 1000n {vdd} 1005n 0)
vazb azb 0 pwl(0 {vdd} 100n {vdd} 105n 0 1000n 0 1005n {vdd})
vtr tr 0 pwl(0 0 1100n 0 1105n {vdd})
vtrb trb 0 pwl(0 {vdd} 1100n {vdd} 1105n 0)
von on 0 {vdd}

* column line: a 0.25 V step for a 1 V output step, then a 0.5 V step that
* clips the output and lifts the summing node, then down by 0.75 V so that
* the output leaves the clip slewing and ends near VREF
vpixel pixel 0 pwl(0 0.7 3000n 0.7 3005n 0.95 6000n 0.95 6005n 1.45 8000n 1.45 8005n 0.7)
rpixel pixel col 20k
xcolwire col 0 cparasitic c=1.8p

.subckt gate a b g gb vdd vss
xn a g b vss sg13_hv_nmos w=1u l=0.45u
xp a gb b vdd sg13_hv_pmos w=2u l=0.4u
.ends gate

xdut vcm inn out vss iba vdd vss ota

* capacitors of range L
xcs inn csb cap_cmim w=8.1u l=64.8u
xcfa inn cfa cap_cmim w=8.1u l=16.2u
xcfb inn cfb cap_cmim w=8.1u l=16.2u
xcka kas kao cap_cmim w=8.1u l=48.6u
xsumwire inn 0 cparasitic c=20f

* switches
xcol csb col on 0 vdd 0 gate
xaz inn out az azb vdd 0 gate
xfar cfa vref az azb vdd 0 gate
xfao cfa out tr trb vdd 0 gate
xfbr cfb vref on 0 vdd 0 gate
xkaz kas out az azb vdd 0 gate
xkazr kao vkn az azb vdd 0 gate

* output load
xload out 0 cap_cmim w=36.5u l=36.5u
xwire out 0 cparasitic c=100f

.options method=gear reltol=1e-4
.save v(out) v(inn) i(vdd)
.control
set num_threads=1
tran 1n 12u

* settling of the 1 V step
meas tran out_start find v(out) at=2.99u
meas tran out_step find v(out) at=5.9u
let band = 1.75m
let window = (time ge 3u) * (time le 5.9u)
let late = time * window * (abs(v(out) - out_step) gt band)
let settle = (vecmax(late) - 3u) * 1e6

* recovery from the clipped output
meas tran out_back find v(out) at=11.9u
let window = (time ge 8u) * (time le 11.9u)
let late = time * window * (abs(v(out) - out_back) gt band)
let recover = (vecmax(late) - 8u) * 1e6

* slew, falling into the clip and rising out of it
let slope = deriv(v(out)) / 1e6
let rising = vecmax(slope * (time ge 8u) * (time le 11.9u))
let falling = -vecmin(slope * (time ge 6u) * (time le 7.9u))

* clip levels
let window = (time ge 6u) * (time le 7.9u)
let inn_clip = vecmax(v(inn) * window)
let out_clip = vecmin(v(out) * window + 10 * (1 - window))

* supply current with the output at rest, bias input excluded
meas tran supply_a avg i(vdd) from=4u to=5.9u
let current = -supply_a * 1e6
let step = out_step - out_start

echo "step_v = $&step"
echo "settle_us = $&settle"
echo "recover_us = $&recover"
echo "slew_rise_v_per_us = $&rising"
echo "slew_fall_v_per_us = $&falling"
echo "inn_clip_v = $&inn_clip"
echo "out_clip_v = $&out_clip"
echo "current_ua = $&current"
.endc
.end
