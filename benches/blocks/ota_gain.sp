ota open-loop dc gain against output level

.include cells/ota.spice

vdd vdd 0 {vdd}
vss vss 0 0
iba vdd iba 1u
vcm inp 0 1.0

* dc loop through a shifted huge inductor, open for ac
vshift out fb 0
lfb fb inn 1e12
cin inn drive 1
vac drive 0 dc 0 ac 1

* output load
xcl out 0 cap_cmim w=36.5u l=36.5u
xwire out 0 cparasitic c=100f

xdut inp inn out vss iba vdd vss ota

.options method=gear reltol=1e-4
.control
set num_threads=1
compose levels values 0.6 0.8 1.0 1.35 1.7 2.0 2.2 2.35
let gains = levels * 0
let index = 0
while index < length(levels)
  let shift = levels[index] - 1.0
  alter vshift dc = shift
  ac lin 1 1 1
  let gain = db(v(out) / v(inn))
  let gains[index] = gain
  let index = index + 1
end
let gain_low = gains[0]
let gain_high = gains[7]
let gain_min = vecmin(gains)
print levels gains
echo "gain_low_db = $&gain_low"
echo "gain_vref_db = $&gain_high"
echo "gain_min_db = $&gain_min"
.endc
.end
