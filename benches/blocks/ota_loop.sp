ota loop gain and phase margin in the switch states of a conversion

.include cells/ota.spice

.param vout_dc = 1.35

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.0
vref vref 0 2.35
vkn vkn 0 1.35
vcol vcol 0 1.45

* transmission gate, nmos gate on the phase
.subckt gate a b vdd vss on=1
vphase phase vss {on * vdd}
vphaseb phaseb vss {(1 - on) * vdd}
xn a phase b vss sg13_hv_nmos w=1u l=0.45u
xp a phaseb b vdd sg13_hv_pmos w=2u l=0.4u
.ends gate

* amplifier and its network in one switch state
.subckt state a b vdd vss vcm vref vkn vcol az=0 sh=1 tr=0 kn=0 rh=0 inject_i=0
iba vdd iba 1u
xota vcm inn a vss iba vdd vss ota
iinject vss b dc 0 ac {inject_i}

* output load
xload b vss cap_cmim w=36.5u l=36.5u
xwire b vss cparasitic c=100f
xsumwire inn vss cparasitic c=20f

* dc path only, so that every state has a defined operating point
vshift b fb {(1 - az) * (vout_dc - 1.0)}
lfb fb inn 1e9

* auto-zero switch
xaz inn b vdd vss gate on={az}

* column line
xcs inn csb cap_cmim w=8.1u l=64.8u
xcol csb col vdd vss gate on={sh}
rcol col vcol 20k
xcolwire col vss cparasitic c=1.8p

* feedback, two units and two more in range H
xcfa inn cfa cap_cmim w=8.1u l=16.2u
xcfb inn cfb cap_cmim w=8.1u l=16.2u
xfar cfa vref vdd vss gate on={az}
xfao cfa b vdd vss gate on={tr}
xfbr cfb vref vdd vss gate on={max(az, 1 - rh)}
xfbo cfb b vdd vss gate on={tr * rh}

* knee capacitor, six units and six more in range H
xcka kas kao cap_cmim w=8.1u l=48.6u
xckb kbs kbo cap_cmim w=8.1u l=48.6u
xkaz kas b vdd vss gate on={az}
xkazr kao vkn vdd vss gate on={az}
xkbz kbs b vdd vss gate on={az * rh}
xkbzr kbo vkn vdd vss gate on={az * rh}
xkas kas inn vdd vss gate on={kn}
xkao kao b vdd vss gate on={kn}
xkbs kbs inn vdd vss gate on={kn * rh}
xkbo kbo b vdd vss gate on={kn * rh}
.ends state

* states: az, tr, kn, hold after tr, hold after kn, in range L and H
* each state is built twice, once with the voltage and once with the current
* injection, so one ac run gives both halves of the two-injection method
xv_azl av_azl bv_azl vdd vss vcm vref vkn vcol state az=1
vv_azl av_azl bv_azl dc 0 ac 1
xi_azl ai_azl bi_azl vdd vss vcm vref vkn vcol state az=1 inject_i=1
vi_azl ai_azl bi_azl dc 0
xv_azh av_azh bv_azh vdd vss vcm vref vkn vcol state az=1 rh=1
vv_azh av_azh bv_azh dc 0 ac 1
xi_azh ai_azh bi_azh vdd vss vcm vref vkn vcol state az=1 rh=1 inject_i=1
vi_azh ai_azh bi_azh dc 0
xv_trl av_trl bv_trl vdd vss vcm vref vkn vcol state tr=1
vv_trl av_trl bv_trl dc 0 ac 1
xi_trl ai_trl bi_trl vdd vss vcm vref vkn vcol state tr=1 inject_i=1
vi_trl ai_trl bi_trl dc 0
xv_trh av_trh bv_trh vdd vss vcm vref vkn vcol state tr=1 rh=1
vv_trh av_trh bv_trh dc 0 ac 1
xi_trh ai_trh bi_trh vdd vss vcm vref vkn vcol state tr=1 rh=1 inject_i=1
vi_trh ai_trh bi_trh dc 0
xv_knl av_knl bv_knl vdd vss vcm vref vkn vcol state tr=1 kn=1
vv_knl av_knl bv_knl dc 0 ac 1
xi_knl ai_knl bi_knl vdd vss vcm vref vkn vcol state tr=1 kn=1 inject_i=1
vi_knl ai_knl bi_knl dc 0
xv_knh av_knh bv_knh vdd vss vcm vref vkn vcol state tr=1 kn=1 rh=1
vv_knh av_knh bv_knh dc 0 ac 1
xi_knh ai_knh bi_knh vdd vss vcm vref vkn vcol state tr=1 kn=1 rh=1 inject_i=1
vi_knh ai_knh bi_knh dc 0
xv_htl av_htl bv_htl vdd vss vcm vref vkn vcol state sh=0 tr=1
vv_htl av_htl bv_htl dc 0 ac 1
xi_htl ai_htl bi_htl vdd vss vcm vref vkn vcol state sh=0 tr=1 inject_i=1
vi_htl ai_htl bi_htl dc 0
xv_hth av_hth bv_hth vdd vss vcm vref vkn vcol state sh=0 tr=1 rh=1
vv_hth av_hth bv_hth dc 0 ac 1
xi_hth ai_hth bi_hth vdd vss vcm vref vkn vcol state sh=0 tr=1 rh=1 inject_i=1
vi_hth ai_hth bi_hth dc 0
xv_hkl av_hkl bv_hkl vdd vss vcm vref vkn vcol state sh=0 tr=1 kn=1
vv_hkl av_hkl bv_hkl dc 0 ac 1
xi_hkl ai_hkl bi_hkl vdd vss vcm vref vkn vcol state sh=0 tr=1 kn=1 inject_i=1
vi_hkl ai_hkl bi_hkl dc 0
xv_hkh av_hkh bv_hkh vdd vss vcm vref vkn vcol state sh=0 tr=1 kn=1 rh=1
vv_hkh av_hkh bv_hkh dc 0 ac 1
xi_hkh ai_hkh bi_hkh vdd vss vcm vref vkn vcol state sh=0 tr=1 kn=1 rh=1 inject_i=1
vi_hkh ai_hkh bi_hkh dc 0

* the plates behind open switches need a dc path
.options rshunt=1e12

.control
set num_threads=1
ac dec 40 100 1g

let pm_min = 1000
let fc_at_min = 0
let fc_max = 0
foreach st azl azh trl trh knl knh htl hth hkl hkh
  * admittances of the two-port at the break, from the two injections
  let vb1 = v(bv_$st)
  let iv1 = i(vv_$st)
  let v2 = v(bi_$st)
  let iv2 = i(vi_$st)
  let s1 = -iv2 / v2
  let s2 = (iv2 + 1) / v2
  let y11 = -iv1 - s1 * vb1
  let y21 = iv1 - s2 * vb1
  let y12 = s1 - y11
  let y22 = s2 - y21
  let loop = (y12 + y21) / (y11 + y22)
  let loop_mag = mag(loop)
  let loop_ph = cph(loop) * 180 / pi

  * first 0 dB crossing, interpolated on log frequency
  let freq = real(frequency)
  let k = 1
  while loop_mag[k] >= 1
    let k = k + 1
  end
  let x = log10(loop_mag[k-1]) / (log10(loop_mag[k-1]) - log10(loop_mag[k]))
  let fc = 10^(log10(freq[k-1]) + x * (log10(freq[k]) - log10(freq[k-1])))
  let pm = 180 + loop_ph[k-1] + x * (loop_ph[k] - loop_ph[k-1])
  let dc_db = db(loop_mag[0])
  echo "state $st: fc $&fc pm $&pm dc_db $&dc_db"
  if pm < pm_min
    let pm_min = pm
    let fc_at_min = fc
  end
  if fc > fc_max
    let fc_max = fc
  end
end

echo "pm_deg = $&pm_min"
echo "fc_at_pm_min_hz = $&fc_at_min"
echo "fc_max_hz = $&fc_max"
.endc
.end
