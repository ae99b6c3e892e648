pixel and column sink noise at the column, pixel biased mid-range

.include cells/pixel.spice
.include cells/colbias.spice

vdd vdd 0 {vdd}
ibias vdd ibn 1u
vamp amp 0 1.0
vpd pd 0 dc {vdd-0.6} ac 1
vsel sel 0 {vdd}
vrstb rstb 0 {vdd}

xpd 0 pd dantenna w=5u l=5u
xpixel pd col rstb sel vdd 0 pixel
xcolbias col ibn 0 vdd 0 colbias
xwire col 0 cparasitic c=1p
xshn col vdd csb 0 sg13_hv_nmos w=0.6u l=0.45u
xshp col 0 csb vdd sg13_hv_pmos w=1.2u l=0.4u
xcs amp csb cap_cmim w=23.1u l=23.1u

.control
op
let supply = v(vdd)

* gain, bandwidth and photodiode capacitance
ac dec 50 1k 1g
let gain = mag(v(col))
let gain_mid = gain[0]
let corner = gain_mid/sqrt(2)
meas ac bandwidth when gain=corner fall=1
let col_bw_mhz = bandwidth/1e6
let cpd_ff = abs(imag(i(vpd)[0]))/(2*pi*1e3)*1e15

* column noise, one sample and the difference of the two samples (AZ ends at 4.0 us, SH opens at 12.0 us)
* the trailing 1 keeps each device's spectrum
noise v(col) vpd dec 50 1 1g 1
setplot noise1
let f = frequency
let weight = 4*sin(pi*f*8u)^2

* above 500 kHz the grid no longer resolves the ripple of the weight, so its mean of 2 is used
let k = 0
while k < length(f)
  if f[k] > 500k
    let weight[k] = 2
  end
  let k = k + 1
end
let follower = onoise_n.xpixel.xfollower.nsg13_hv_nmos^2
let select = onoise_n.xpixel.xselect.nsg13_hv_nmos^2
let sink = onoise_n.xcolbias.xsinkbottom.nsg13_hv_nmos^2 + onoise_n.xcolbias.xsinkcascode.nsg13_hv_nmos^2 + onoise_n.xcolbias.xbottom.nsg13_hv_nmos^2 + onoise_n.xcolbias.xcascode.nsg13_hv_nmos^2
let last = length(f) - 1
let sum = integ(follower + select + sink)
let sample_uv = sqrt(sum[last])*1e6
let sum = integ(follower*weight)
let follower_uv = sqrt(sum[last])*1e6
let sum = integ(select*weight)
let select_uv = sqrt(sum[last])*1e6
let sum = integ(sink*weight)
let sink_uv = sqrt(sum[last])*1e6
let cds_uv = sqrt(follower_uv^2 + select_uv^2 + sink_uv^2)
let sum = integ(onoise_spectrum^2*weight)
let all_cds_uv = sqrt(sum[last])*1e6

* photodiode reset noise through the follower, two uncorrelated resets
* kT/C comes from the capacitance at the reset level. A .noise on pd would count the diode series resistance against the small gate capacitance.
alter vpd dc = $&op1.supply
ac dec 10 1k 10k
let cpd_reset_ff = abs(imag(i(vpd)[0]))/(2*pi*1e3)*1e15
let gain_reset = mag(v(col)[0])
let kelvin = @r.xcs.r1[temp] + 273.15
let pd_ktc_uv = sqrt(1.380649e-23*kelvin/(cpd_reset_ff*1e-15))*1e6
let pd_reset_uv = sqrt(2)*pd_ktc_uv*gain_reset

echo "gain_mid = $&ac1.gain_mid"
echo "col_bw_mhz = $&ac1.col_bw_mhz"
echo "cpd_ff = $&ac1.cpd_ff"
echo "cpd_reset_ff = $&cpd_reset_ff"
echo "sample_uv = $&noise1.sample_uv"
echo "follower_uv = $&noise1.follower_uv"
echo "select_uv = $&noise1.select_uv"
echo "sink_uv = $&noise1.sink_uv"
echo "cds_uv = $&noise1.cds_uv"
echo "all_cds_uv = $&noise1.all_cds_uv"
echo "pd_ktc_uv = $&pd_ktc_uv"
echo "pd_reset_uv = $&pd_reset_uv"
.endc
.end
