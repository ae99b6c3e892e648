level shifters driven by the phase sequencer over three rows
.param sleep_until=0.1u
.include benches/lib/sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* the range input changes mid-row, so RNG must change at the next two row starts
vrange range_drv 0 pulse(0 {vddl} {row_start + 10u} 2n 2n 20u 40u)
vknee knee_drv 0 {vddl}

* gate loads of the channel's phase inputs, with about 20 fF of wire each
xloadsel sel vss cparasitic c=30f
xloadrstb rstb vss cparasitic c=20f
xloadsh sh vss cparasitic c=30f
xloadaz az vss cparasitic c=45f
xloadtr tr vss cparasitic c=35f
xloadstb stb vss cparasitic c=30f
xloadkn kn vss cparasitic c=25f
xloadrng rng vss cparasitic c=50f
xloadpwdn pwdn vss cparasitic c=40f

.control
shell rm -f atalum_seq.vvp phases.txt
shell iverilog -g2012 -o atalum_seq.vvp $ROOT/logic/atalum_seq.sv
save v(vdd) v(vddl) v(az) v(tr) v(kn) v(stb) v(rng) v(az_l)
* trtol as in the other benches, not the 1 that XSPICE devices would impose
set xtrtol=7
let stop = row_start + 40.9u
tran 5n $&stop

* AZ shifter delay, at half of each supply
let input_half = v(vddl)[0] / 2
let output_half = v(vdd)[0] / 2
meas tran rise_delay trig v(az_l) val=input_half rise=1 targ v(az) val=output_half rise=1
meas tran fall_delay trig v(az_l) val=input_half fall=1 targ v(az) val=output_half fall=1
let rise_ns = rise_delay * 1e9
let fall_ns = fall_delay * 1e9
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(vdd) v(az) v(tr) v(kn) v(stb) v(rng)
.endc
.end
