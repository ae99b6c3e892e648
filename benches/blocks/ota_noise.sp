ota input-referred noise, loop closed at dc only

.include cells/ota.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbias vddb 0 {vdd}
iba vddb iba 1u
vcm inp 0 dc 1.0 ac 1

vshift out fb 0.35
lfb fb inn 1e12
cinn inn 0 1

xload out 0 cap_cmim w=36.5u l=36.5u
xwire out 0 cparasitic c=100f

xdut inp inn out vss iba vdd vss ota

.control
set num_threads=1
noise v(out) vcm dec 10 1 10meg
setplot noise1

* ten points a decade from 1 Hz, so index 10 n falls on 10^n Hz
let low = inoise_spectrum[10] * 1e9
let flicker = inoise_spectrum[30] * 1e9
let white = inoise_spectrum[50] * 1e9
let floor = inoise_spectrum[60] * 1e9
echo "noise_10_nv = $&low"
echo "noise_1k_nv = $&flicker"
echo "noise_100k_nv = $&white"
echo "noise_1m_nv = $&floor"
.endc
.end
